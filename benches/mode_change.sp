manpd range change under light with the trim code held
.include cells/manpd.spice
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

* RANGE
* direction 1 powers up in the 25 kOhm range and changes to the 200 uA range, -1 the reverse.
* The change falls between two rising clock edges, as an asynchronous pin would. Before it, the
* level follows the supply ramp.
.param range_start={(1 - direction) / 2}
.param light={direction > 0 ? 20u : 15u}
.param t_light_on=395u
.param t_change=405u
.param t_light_off=440u
.param t_stop=460u
vrange range_in 0 pwl(0 0 {supply_ramp} {range_start * vdd} {t_change} {range_start * vdd} {t_change + 2n} {(1 - range_start) * vdd})
.include benches/cal_circuit.inc

* LIGHT ACROSS THE CHANGE
* The search runs dark and ends at 391.5 us, and the trimmed offset is read before the light
* rises at 395 us. The range changes with the output settled, and the light falls once the
* output has settled in the new range.
ilight cathode pd pwl(0 0 {t_light_on} 0 {t_light_on + 1u} {light} {t_light_off} {light} {t_light_off + 1u} 0)

.csparam t_change={t_change}
.csparam t_light_off={t_light_off}
.csparam t_stop={t_stop}

.control
save out vref rst_n done code0 code1 code2 code3 code4 code5
tran 10n $&t_stop 0 100n

* SEARCH AT POWER-UP, DARK
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done) = 0.6 rise = 1
* Rising edges fall half a period after the release, so the count of edges up to done is the
* ceiling. Rounding would turn on the few nanoseconds of bridge and buffer delay.
let cycles_first = ceil((t_done - t_release) / 1u)
meas tran out_first avg v(out) from = 392.5u to = 395u
meas tran vref_first avg v(vref) from = 392.5u to = 395u
let offset_first_mv = (out_first - vref_first) * 1e3

* CODE AND DONE ACROSS THE CHANGE
let code_before = 0
let code_after = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level_before find v($bit) at = t_change
  if level_before > 0.6
    let code_before = code_before + weight
  end
  let level_after = v($bit)[length(v($bit)) - 1]
  if level_after > 0.6
    let code_after = code_after + weight
  end
  let weight = weight * 2
end
let t_watch = t_done + 1u
meas tran done_low min v(done) from = t_watch to = t_stop
let done_held = done_low gt 0.6

* SETTLING IN THE NEW RANGE, LIGHT ON
* The final value is the mean over the last 3 us before the light falls. The figure counts the
* cycles from the change to the last time out lies more than 1 mV from it, rounded up.
let t_final = t_light_off - 3u
meas tran out_final avg v(out) from = t_final to = t_light_off
let outside = (abs(v(out) - out_final) gt 1e-3) * (time gt t_change) * (time lt t_light_off)
let t_last = vecmax(outside * time)
let settle_us = (t_last - t_change) * 1e6
let cycles_after_change = ceil(settle_us)
meas tran vref_light avg v(vref) from = t_final to = t_light_off
let out_light_mv = (out_final - vref_light) * 1e3

* OFFSET IN THE NEW RANGE, DARK
let t_late = t_stop - 5u
meas tran out_after avg v(out) from = t_late to = t_stop
meas tran vref_after avg v(vref) from = t_late to = t_stop
let offset_after_mv = (out_after - vref_after) * 1e3

echo "cycles_first = $&cycles_first"
echo "offset_first_mv = $&offset_first_mv"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "done_held = $&done_held"
echo "out_light_mv = $&out_light_mv"
echo "settle_us = $&settle_us"
echo "cycles_after_change = $&cycles_after_change"
echo "offset_after_mv = $&offset_after_mv"
.endc
.end
