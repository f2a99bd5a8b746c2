vrange range_in 0 pwl(0 0 {supply_ramp} {range_level})
.include benches/cal_circuit.inc

* The run ends 10 us plus 398 clock cycles after the start, 408 us at 1 MHz: the reset release at
* 5 us, 387 cycles of search and 11 cycles after done, of which the last 5 us are read.
.csparam clock_period = {1 / clock_freq}
.csparam t_stop = {10u + 398 / clock_freq}

.control
save out vref pd rst_n follow short strobe cmp done i(vsupply) i(vref_source) code0 code1 code2 code3 code4 code5 @n.xdut.xsw.xmnsh.nsg13_lv_nmos[ids] @n.xdut.xsw.xmpsh.nsg13_lv_pmos[ids] @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
tran 10n $&t_stop 0 100n
set wr_singlescale
* The trace holds the latch decision, the code and the phase lines, so that the datasheet can
* show each trial. doc/datasheet.py (TRACE_COLUMNS) reads these columns in this order.
wrdata cal_trace.txt v(out) v(vref) v(strobe) v(done) v(cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(follow) v(short)

* RESET RELEASE AND DONE
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done) = 0.6 rise = 1
* Rising edges fall half a period after the release, so the count of edges up to done is the
* ceiling. Rounding would turn on the few nanoseconds of bridge and buffer delay.
let cycles_to_done = ceil((t_done - t_release) / clock_period)

* FIRST TRIAL AT CODE 32
meas tran t_short when v(short) = 0.6 rise = 1
meas tran t_strobe when v(strobe) = 0.6 rise = 1
let t_follow_end = t_short - 20n
meas tran out_follow find v(out) at = t_follow_end
meas tran vref_follow find v(vref) at = t_follow_end
meas tran out_strobe find v(out) at = t_strobe
meas tran vref_strobe find v(vref) at = t_strobe
let offset_before_mv = (out_follow - vref_follow) * 1e3
meas tran pd_follow find v(pd) at = t_follow_end
* The gain is taken against the input residual (pd - vref), because out also carries the
* dark current times Rf in the follow phase and the open-loop OTA does not see it.
let strobe_gain = (out_strobe - vref_strobe) / (pd_follow - vref_follow)
let t_settled = t_short + 2u
let ssh_current = abs(@n.xdut.xsw.xmnsh.nsg13_lv_nmos[ids]) + abs(@n.xdut.xsw.xmpsh.nsg13_lv_pmos[ids])
meas tran i_ssh max ssh_current from = t_settled to = t_strobe
let i_ssh_na = i_ssh * 1e9

* AFTER DONE
let t_end = t_stop
let t_late = t_end - 5u
meas tran out_after avg v(out) from = t_late to = t_end
meas tran vref_after avg v(vref) from = t_late to = t_end
let offset_after_mv = (out_after - vref_after) * 1e3
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let level = v($bit)[length(v($bit)) - 1]
  if level > 0.6
    let code = code + weight
  end
  let weight = weight * 2
end
let ibias_vec = @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
meas tran ibias avg ibias_vec from = t_late to = t_end
let ibias_ua = ibias * 1e6

* INTEGRATION: SUPPLY CURRENT DURING AND AFTER THE SEARCH
* vsupply feeds the channel, its kit buffers and the photodiode's cathode. The logic runs in d_cosim
* and draws nothing here. The supply bench gives the current under reset.
meas tran i_search avg i(vsupply) from = t_release to = t_done
meas tran i_done avg i(vsupply) from = t_late to = t_end
let idd_search_ua = -i_search * 1e6
let idd_done_ua = -i_done * 1e6

* INTEGRATION: CHARGE TAKEN FROM VREF IN THE FIRST TRIAL
* vref comes through rref (1 kOhm) from vref_source. Each window opens 20 ns before an edge of the
* logic and lasts 0.8 cycles: S_in opens and S_sh closes (short rises), the latch strobes (strobe
* rises), and the trial ends (strobe and short fall, follow rises and the code moves, one edge).
* Charge is positive when it flows out of the reference into the channel.
meas tran t_strobe_fall when v(strobe) = 0.6 fall = 1
let q_window = 0.8 * clock_period
let t_a = t_short - 20n
let t_b = t_a + q_window
meas tran q_short integ i(vref_source) from = t_a to = t_b
meas tran vref_short_min min v(vref) from = t_a to = t_b
meas tran vref_short_max max v(vref) from = t_a to = t_b
let t_a = t_strobe - 20n
let t_b = t_a + q_window
meas tran q_strobe integ i(vref_source) from = t_a to = t_b
meas tran vref_strobe_min min v(vref) from = t_a to = t_b
meas tran vref_strobe_max max v(vref) from = t_a to = t_b
let t_a = t_strobe_fall - 20n
let t_b = t_a + q_window
meas tran q_end integ i(vref_source) from = t_a to = t_b
meas tran vref_end_min min v(vref) from = t_a to = t_b
meas tran vref_end_max max v(vref) from = t_a to = t_b
meas tran vref_search_min min v(vref) from = t_release to = t_done
meas tran vref_search_max max v(vref) from = t_release to = t_done
let q_short_fc = -q_short * 1e15
let q_strobe_fc = -q_strobe * 1e15
let q_end_fc = -q_end * 1e15
let vref_short_mv = (vref_short_max - vref_short_min) * 1e3
let vref_strobe_mv = (vref_strobe_max - vref_strobe_min) * 1e3
let vref_end_mv = (vref_end_max - vref_end_min) * 1e3
let vref_low_mv = (vref_search_min - vref_after) * 1e3
let vref_high_mv = (vref_search_max - vref_after) * 1e3

* FIGURES, ONLY WITH A LIVE REFERENCE
echo "ibias_ua = $&ibias_ua"
if ibias_ua > 0.3
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_after_mv = $&offset_after_mv"
  echo "cycles_to_done = $&cycles_to_done"
  echo "code = $&code"
  echo "strobe_gain = $&strobe_gain"
  echo "i_ssh_na = $&i_ssh_na"
  echo "idd_search_ua = $&idd_search_ua"
  echo "idd_done_ua = $&idd_done_ua"
  echo "q_short_fc = $&q_short_fc"
  echo "q_strobe_fc = $&q_strobe_fc"
  echo "q_end_fc = $&q_end_fc"
  echo "vref_short_mv = $&vref_short_mv"
  echo "vref_strobe_mv = $&vref_strobe_mv"
  echo "vref_end_mv = $&vref_end_mv"
  echo "vref_low_mv = $&vref_low_mv"
  echo "vref_high_mv = $&vref_high_mv"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
