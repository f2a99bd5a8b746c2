* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss ibp_bias ibz bias
vibp ibp_bias ibp 0

* REFERENCE
vref vref_src vss 0.75
rref vref_src inp 1k

* CODE
* The code counts up one step every 4 us with 2 ns edges, as the logic drives it. A DC sweep
* over the codes fell back to gmin stepping at every point, because the DAC's own complement
* inverters sit mid-rail during Newton's iterations.
vcode0 code0 vss pulse(0 {vdd} 4u 2n 2n 3.998u 8u)
vcode1 code1 vss pulse(0 {vdd} 8u 2n 2n 7.998u 16u)
vcode2 code2 vss pulse(0 {vdd} 16u 2n 2n 15.998u 32u)
vcode3 code3 vss pulse(0 {vdd} 32u 2n 2n 31.998u 64u)
vcode4 code4 vss pulse(0 {vdd} 64u 2n 2n 63.998u 128u)
vcode5 code5 vss pulse(0 {vdd} 128u 2n 2n 127.998u 256u)
vcal cal vss 0

* FOLLOWER
* pd and inn are tied here, as in the follow phase with S_in closed.
xcore vdd vss inp pd pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb core
xrange vdd vss inp pd out trimb ibp range_sig range
vrange range_sig vss {range_level}
cout out vss 1p

.option method=gear reltol=1e-4
.control
op
let ibias_ua = i(vibp) * 1e6
echo "ibias_ua = $&ibias_ua"

* OUTPUT AT EACH CODE, 3.6 US INTO ITS SLOT
save out inp
tran 10n 256u 0 100n
let offset = vector(64)
let index = 0
while index < 64
  let sample_time = index * 4u + 3.6u
  meas tran out_code find v(out) at = $&sample_time
  meas tran inp_code find v(inp) at = $&sample_time
  let offset[index] = out_code - inp_code
  let index = index + 1
end

print offset > dac_offsets.txt

* A run that stopped early leaves no figure.
let stop_time = time[length(time) - 1]
if stop_time < 255.9u
  echo "the transient stopped at $&stop_time s"
  quit 1
end
let first_mv = offset[0] * 1e3
let last_mv = offset[63] * 1e3
let mean_step = (offset[63] - offset[0]) / 63
let span_mv = abs(offset[63] - offset[0]) / 2 * 1e3
let lsb_mv = abs(mean_step) * 1e3

let worst = 0
let index = 0
while index < 63
  let error = abs((offset[index + 1] - offset[index] - mean_step) / mean_step)
  if error > worst
    let worst = error
  end
  let index = index + 1
end
let step_error_lsb = worst

echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
echo "step_error_lsb = $&step_error_lsb"
echo "offset_code0_mv = $&first_mv"
echo "offset_code63_mv = $&last_mv"
.endc
