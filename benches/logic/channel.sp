manpd calibration logic on the Verilog-A channel
.param vdd=1.2

* SUPPLY
* The supply stands from the start, and the reference follows within 1 us, long before reset is released.
.param supply_ramp = 1u
vsupply vdd 0 {vdd}

.include $ROOT/benches/channel_sources.inc

* CLOCK, RESET AND RANGE
* Rising edges fall half a period after the reset release and after a range change, so no edge races them.
.param release=5u
.param range_time={release + range_edge * 1u}
.param return_time={range_time + range_width * 1u}
.param stop_time={release + run_cycles * 1u}
vclock clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vreset rst_n 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
vrange range 0 pwl(0 {range * vdd} {range_time} {range * vdd} {range_time + 2n} {(1 - range) * vdd}
+ {return_time} {(1 - range) * vdd} {return_time + 2n} {range * vdd})

* CALIBRATION LOGIC
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model manpd_logic d_cosim simulation="$ROOT/build/cosim/manpd_cal_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* vlnggen maps the first element of each list to the top bit of the vector.
ain [clk rst_n cmp range] [clk_d rst_d cmp_d range_d] logic_in
alogic [clk_d rst_d cmp_d range_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d] manpd_logic
aout [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 cal follow short strobe done] logic_out

* CHANNEL MODEL
* benches/logic/logic_bench.py writes each case's parameters as a .param line under the title
* and replaces $ROOT, so this deck does not run on its own. A case that holds range places
* range_edge at the end of the run, and a lasting change places its return after the end.
.model channel manpd_channel vos_zero={vos_zero} vos_range={vos_range}
+ trim_bit0={trim_bit0} trim_bit1={trim_bit1} trim_bit2={trim_bit2}
+ trim_bit3={trim_bit3} trim_bit4={trim_bit4} trim_bit5={trim_bit5}
+ trim_centre={trim_centre}
ndut vdd 0 vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range channel

.csparam range_time={range_time}
.csparam return_time={return_time}
.csparam stop_time={stop_time}

.control
set num_threads=1
pre_osdi $ROOT/build/model/manpd.osdi
save out vref rst_n range cal follow short strobe done code0 code1 code2 code3 code4 code5
tran 10n $&stop_time 0 200n

* RESET RELEASE AND DONE
* rst_n stays high from the release, so done must stay high from its first rise to the end.
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran done_peak max v(done)
let finished = 0
let cycles_to_done = 0
let done_fell = 0
if done_peak > 0.6
  let finished = 1
  meas tran t_done when v(done) = 0.6 rise = 1
  let cycles_to_done = floor((t_done - t_release) / 1u + 0.5)
  let t_risen = t_done + 0.1u
  meas tran done_low min v(done) from = t_risen to = stop_time
  let done_fell = done_low lt 0.6
end

* LEVELS AT THE END
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  if v($bit)[length(v($bit)) - 1] > 0.6
    let code = code + weight
  end
  let weight = weight * 2
end
let t_late = stop_time - 5u
meas tran out_after avg v(out) from = t_late to = stop_time
meas tran vref_after avg v(vref) from = t_late to = stop_time
let offset_after_mv = (out_after - vref_after) * 1e3

echo "finished = $&finished"
echo "cycles_to_done = $&cycles_to_done"
echo "code = $&code"
echo "offset_after_mv = $&offset_after_mv"
echo "done_fell = $&done_fell"

* LAST RANGE CHANGE
* A restart would fall 2.5 us after the change, and the levels are read 0.25 us either side of it.
if range_time < stop_time
  meas tran t_first when v(range) = 0.6 cross = 1
  let t_change = t_first
  if return_time < stop_time
    meas tran t_change when v(range) = 0.6 cross = 2
  end
  let t_before = t_change + 2.25u
  let t_after = t_change + 2.75u
  meas tran done_before find v(done) at = t_before
  meas tran done_after find v(done) at = t_after
  * let would read > as a redirection to a file, so the comparisons use gt.
  let done_before_edge = done_before gt 0.6
  let done_after_edge = done_after gt 0.6
  let code_after_edge = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5
    meas tran level find v($bit) at = t_after
    if level > 0.6
      let code_after_edge = code_after_edge + weight
    end
    let weight = weight * 2
  end
  meas tran done_peak_after max v(done) from = t_after to = stop_time
  let change_to_done = 0
  if done_after_edge = 0 & done_peak_after > 0.6
    meas tran t_done_again when v(done) = 0.6 rise = 1 td = t_after
    let change_to_done = floor((t_done_again - t_change) / 1u + 0.5)
  end

  * OUTPUTS THAT MOVE AFTER THE FIRST CHANGE
  * done and cal may still rise at the edge that takes the change, so the lines are read from half a
  * cycle after it. A restart moves them two edges later.
  let lines_moved = 0
  let t_taken = t_first + 1u
  foreach line code0 code1 code2 code3 code4 code5 cal follow short strobe done
    meas tran line_high max v($line) from = t_taken to = stop_time
    meas tran line_low min v($line) from = t_taken to = stop_time
    if line_high - line_low > 0.6
      let lines_moved = lines_moved + 1
    end
  end

  echo "done_before_edge = $&done_before_edge"
  echo "done_after_edge = $&done_after_edge"
  echo "code_after_edge = $&code_after_edge"
  echo "change_to_done = $&change_to_done"
  echo "lines_moved = $&lines_moved"
end
.endc
.end
