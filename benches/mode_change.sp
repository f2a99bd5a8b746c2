manpd range change after calibration
.include cells/manpd.spice
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

* RANGE
* Power-up in the 25 kOhm range, then the 200 uA range once the first search is done, with the
* laser off throughout. The change falls mid-cycle, as an asynchronous pin would.
vrange range_in 0 pwl(0 0 400.2u 0 400.202u {vdd})
.include benches/cal_circuit.inc

.control
save out vref rst_n done code0 code1 code2 code3 code4 code5
tran 10n 796u 0 200n

* FIRST SEARCH, 25 KOHM RANGE
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done_first when v(done) = 0.6 rise = 1
let cycles_first = floor((t_done_first - t_release) / 1u + 0.5)
meas tran out_first avg v(out) from = 395u to = 400u
meas tran vref_first avg v(vref) from = 395u to = 400u
let offset_first_mv = (out_first - vref_first) * 1e3

* SECOND SEARCH, 200 UA RANGE
let t_change = 400.201u
meas tran t_restart when v(done) = 0.6 fall = 1
let restart_cycles = floor((t_restart - t_change) / 1u + 0.5)
meas tran t_done_after when v(done) = 0.6 rise = 2
let cycles_after_change = floor((t_done_after - t_change) / 1u + 0.5)
meas tran out_after avg v(out) from = 791u to = 796u
meas tran vref_after avg v(vref) from = 791u to = 796u
let offset_after_mv = (out_after - vref_after) * 1e3

* CODES
let code_first = 0
let code_after = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level_first find v($bit) at = 399u
  if level_first > 0.6
    let code_first = code_first + weight
  end
  let level_after = v($bit)[length(v($bit)) - 1]
  if level_after > 0.6
    let code_after = code_after + weight
  end
  let weight = weight * 2
end

echo "offset_first_mv = $&offset_first_mv"
echo "cycles_first = $&cycles_first"
echo "code_first = $&code_first"
echo "restart_cycles = $&restart_cycles"
echo "cycles_after_change = $&cycles_after_change"
echo "offset_after_mv = $&offset_after_mv"
echo "code_after = $&code_after"
.endc
.end
