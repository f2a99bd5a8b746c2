* SUPPLY
* The channel powers up with the bench: a 4 us ramp, then reset is released 1 us after the
* supply reaches its level.
vsupply vdd 0 pwl(0 0 4u {vdd})

.include benches/channel_sources.inc

* CLOCK AND RESET
* Rising edges fall half a period after the reset release, so no edge races it.
vclock clock_in 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xbuf_clock clk clock_in vdd 0 sg13g2_buf_1
vreset reset_in 0 pwl(0 0 5u 0 5.002u {vdd})
xbuf_reset rst_n reset_in vdd 0 sg13g2_buf_1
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

