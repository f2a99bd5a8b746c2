* SUPPLY
* The ramp of the reference does not act in the DC, AC and noise analyses.
.param supply_ramp = 4u
vsupply vdd 0 {vdd}

.include benches/channel_sources.inc

* LOGIC LEVELS AFTER CALIBRATION, MID CODE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vcal cal 0 0
vfollow follow 0 {vdd}
vshort short 0 0
vstrobe strobe 0 0
vrange range 0 {range_level}

xdut vdd 0 vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range manpd
