* SUPPLY
* The channel powers up with the bench: a 4 us ramp, then reset is released 1 us after the
* supply reaches its level.
.param supply_ramp = 4u
vsupply vdd 0 pwl(0 0 {supply_ramp} {vdd})

.include benches/channel_sources.inc

* CLOCK AND RESET
* The clock reaches the logic alone, so it is a digital oscillator rather than an analog pulse
* through a kit buffer. The analog clock made the solver resolve 800 edges that no analog block
* sees, which took 80 % of a cal run. Rising edges fall half a period after the reset release,
* so no edge races it.
* clock_freq and clock_duty default to the 1 MHz, 50 % clock of the sign-off; a deck may set them
* to try the search at another clock. Rising edges fall at (k + 1/2) / clock_freq, so pick a
* frequency whose edges miss the reset release at 5 us (500 kHz and 100 kHz hit it).
.param clock_freq = 1e6
.param clock_duty = 0.5
vclock_control clock_control 0 0
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[{clock_freq} {clock_freq}] duty_cycle={clock_duty}
+ init_phase=0 rise_delay=1n fall_delay=1n)
vreset reset_in 0 pwl(0 0 5u 0 5.002u {vdd})
xbuf_reset rst_n reset_in vdd 0 sg13g2_buf_1
xbuf_range range range_in vdd 0 sg13g2_buf_1

* CALIBRATION LOGIC
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model manpd_logic d_cosim simulation="$ROOT/build/cosim/manpd_cal_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* vlnggen maps the first element of each list to the top bit of the vector.
ain [rst_n cmp range] [rst_d cmp_d range_d] logic_in
alogic [clk_d rst_d cmp_d range_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d] manpd_logic
aout [code5_d code4_d code3_d code2_d code1_d code0_d cal_d follow_d short_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 cal follow short strobe done] logic_out

xdut vdd 0 vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range manpd

* ngspice drops trtol to 1 once XSPICE devices are present, which doubles the run time.
* Trial runs gave the same follow-phase output to seven digits with 7. At the default tolerances
* about one run in ten stopped with a timestep too small at vref, during the supply ramp or at a
* strobe, and the tighter ones below carried every stopped run through to the same figures.
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-13 vntol=1e-7

