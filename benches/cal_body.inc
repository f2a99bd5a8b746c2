vrange range_in 0 pwl(0 0 {supply_ramp} {range_level})
.include benches/cal_circuit.inc

.control
save out vref pd rst_n follow short strobe cmp done code0 code1 code2 code3 code4 code5 @n.xdut.xsw.xmnsh.nsg13_lv_nmos[ids] @n.xdut.xsw.xmpsh.nsg13_lv_pmos[ids] @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
tran 10n 408u 0 100n
set wr_singlescale
* The trace holds the latch decision, the code and the phase lines, so that the datasheet can
* show each trial. doc/datasheet.py (TRACE_COLUMNS) reads these columns in this order.
wrdata cal_trace.txt v(out) v(vref) v(strobe) v(done) v(cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(follow) v(short)

* RESET RELEASE AND DONE
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done) = 0.6 rise = 1
* Rising edges fall half a period after the release, so the count of edges up to done is the
* ceiling. Rounding would turn on the few nanoseconds of bridge and buffer delay.
let cycles_to_done = ceil((t_done - t_release) / 1u)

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
let t_end = 408u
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

* FIGURES, ONLY WITH A LIVE REFERENCE
echo "ibias_ua = $&ibias_ua"
if ibias_ua > 0.3
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_after_mv = $&offset_after_mv"
  echo "cycles_to_done = $&cycles_to_done"
  echo "code = $&code"
  echo "strobe_gain = $&strobe_gain"
  echo "i_ssh_na = $&i_ssh_na"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
