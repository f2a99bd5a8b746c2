Trim DAC transfer in the follower
.include cells/bias.spice
.include cells/core.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss ibp_bias ibz bias
vibp ibp_bias ibp 0

* REFERENCE
vref vref_src vss 0.75
rref vref_src inp 1k

* CODE
* vcode is swept through the codes with a quarter-code offset so that floor() never sits
* on an edge.
vcode word vss 0.25
bcode0 code0 vss v = v(vdd) * (floor(v(word)) - 2 * floor(v(word) / 2))
bcode1 code1 vss v = v(vdd) * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bcode2 code2 vss v = v(vdd) * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bcode3 code3 vss v = v(vdd) * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bcode4 code4 vss v = v(vdd) * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bcode5 code5 vss v = v(vdd) * floor(v(word) / 32)
vcal cal vss 0

* FOLLOWER
* pd and inn are tied here, as in the follow phase with S_in closed.
xcore vdd vss inp pd pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb core
cout out vss 1p

.option method=gear reltol=1e-4
.control
op
let ibias_ua = i(vibp) * 1e6
echo "ibias_ua = $&ibias_ua"

dc vcode 0.25 63.25 1
let offset = v(out) - v(inp)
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
.end
