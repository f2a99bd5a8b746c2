.subckt manpd vdd vss vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range

* REFERENCE
xbias vdd vss ibp ibz bias

* OTA AND TRIM DAC
xcore vdd vss vref inn pd out ibp ibz code0_a code1_a code2_a code3_a code4_a code5_a cal_a trima trimb core

* 200 UA RANGE
xrange vdd vss vref pd out trimb ibp range_a range

* CALIBRATION SWITCHES
xsw vdd vss pd inn vref follow_a short_a calsw

* COMPARATOR
xlatch vdd vss out vref strobe_a cmp_a latch

* LOGIC TO ANALOG
* One kit buffer on each line keeps the sense of every port (an even number of inversions).
xbuf_code0 code0_a code0 vdd vss sg13g2_buf_1
xbuf_code1 code1_a code1 vdd vss sg13g2_buf_1
xbuf_code2 code2_a code2 vdd vss sg13g2_buf_1
xbuf_code3 code3_a code3 vdd vss sg13g2_buf_1
xbuf_code4 code4_a code4 vdd vss sg13g2_buf_1
xbuf_code5 code5_a code5 vdd vss sg13g2_buf_1
xbuf_cal cal_a cal vdd vss sg13g2_buf_1
xbuf_follow follow_a follow vdd vss sg13g2_buf_1
xbuf_short short_a short vdd vss sg13g2_buf_1
xbuf_strobe strobe_a strobe vdd vss sg13g2_buf_1

xbuf_range range_a range vdd vss sg13g2_buf_1

* ANALOG TO LOGIC
xbuf_cmp cmp cmp_a vdd vss sg13g2_buf_1

* WIRE LOADS
* Estimated at about 0.2 fF/um of Metal2 over the routes between the blocks.
xw_out out vss cparasitic c=30f
xw_vref vref vss cparasitic c=30f
xw_pd pd vss cparasitic c=15f
xw_inn inn vss cparasitic c=10f
xw_ibp ibp vss cparasitic c=10f
xw_ibz ibz vss cparasitic c=10f
xw_code0 code0_a vss cparasitic c=20f
xw_code1 code1_a vss cparasitic c=20f
xw_code2 code2_a vss cparasitic c=20f
xw_code3 code3_a vss cparasitic c=20f
xw_code4 code4_a vss cparasitic c=20f
xw_code5 code5_a vss cparasitic c=20f
xw_cal cal_a vss cparasitic c=20f
xw_follow follow_a vss cparasitic c=20f
xw_short short_a vss cparasitic c=20f
xw_strobe strobe_a vss cparasitic c=20f
xw_range range_a vss cparasitic c=20f
xw_cmp cmp_a vss cparasitic c=10f
.ends
