* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss ibp_bias ibz bias
vibp ibp_bias ibp 0

* PHOTODIODE AND REFERENCE
iph vdd pd {iph + 5n}
cpd vdd pd 2p
vref vref_src vss 0.75
rref vref_src inp 1k

* LOOP BREAK
* A series source at the OTA gate keeps the DC path, and the gate draws no current, so
* -v(inn_return)/v(inn) is the loop gain. S_in stays in the return path, closed as in the
* follow phase and after calibration.
xsw vdd vss pd inn_return inp follow short calsw
vfollow follow vss {vdd}
vshort short vss 0
vinj inn inn_return dc 0 ac 1

* CODE 32, CALIBRATION DONE
vcode5 code5 vss {vdd}
vcode4 code4 vss 0
vcode3 code3 vss 0
vcode2 code2 vss 0
vcode1 code1 vss 0
vcode0 code0 vss 0
vcal cal vss 0

xcore vdd vss inp inn pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb core

* 200 UA RANGE
xrange vdd vss inp pd out trimb ibp range_sig range
vrange range_sig vss {range_level}

* LOADS OF THE TOP
* The latch's 50 kOhm and 1 pF input network hangs on out, and the wire loads are those of
* cells/manpd.spice.
xlatch vdd vss out inp strobe cmp latch
vstrobe strobe vss 0
cout out vss 1p
xw_out out vss cparasitic c=30f
xw_vref inp vss cparasitic c=30f
xw_pd pd vss cparasitic c=15f
xw_inn inn_return vss cparasitic c=10f
xw_ibp ibp vss cparasitic c=10f
xw_ibz ibz vss cparasitic c=10f

* RPPD SHEET
* A row may set rsh_rppd to hold the fast MOS corner against high-sheet resistors.
.param sheet_check = {rsh_rppd}
