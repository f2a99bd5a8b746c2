* SUPPLY
vsupply vdd 0 {vdd}

.include benches/channel_sources.inc

* CLOCK AND RESET
* Rising edges fall half a period after the reset release, so no edge races it.
vclock clock_in 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xbuf_clock clk clock_in vdd 0 sg13g2_buf_1
vreset reset_in 0 pwl(0 0 5u 0 5.002u {vdd})
xbuf_reset rst_n reset_in vdd 0 sg13g2_buf_1
vrange range_in 0 {range_level}
xbuf_range range range_in vdd 0 sg13g2_buf_1

* CALIBRATION LOGIC
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model manpd_logic d_cosim simulation="$ROOT/build/cosim/manpd_cal_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* vlnggen maps the first element of each list to the top bit of the vector.
ain [clk rst_n cmp range] [clk_d rst_d cmp_d range_d] logic_in
alogic [clk_d rst_d cmp_d range_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d] manpd_logic
aout [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 cal follow short strobe done] logic_out

xdut vdd 0 vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range manpd

* ngspice drops trtol to 1 once XSPICE devices are present, which doubles the run time.
* Trial runs gave the same follow-phase output to seven digits with 7.
.option method=gear xtrtol=7

.control
save out vref pd rst_n short strobe done code0 code1 code2 code3 code4 code5 @n.xdut.xsw.xmnsh.nsg13_lv_nmos[ids] @n.xdut.xsw.xmpsh.nsg13_lv_pmos[ids] @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
tran 10n 408u 0 200n
set wr_singlescale
wrdata cal_trace.txt v(out) v(vref) v(strobe) v(done)

* RESET RELEASE AND DONE
meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done) = 0.6 rise = 1
let cycles_to_done = floor((t_done - t_release) / 1u + 0.5)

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
