.subckt ota vdd vss inp inn pd out ibp ibz trima trimb
XMBP ibp ibp vss vss sg13_lv_nmos w=4u l=8u ng=4
XMBZ ibz ibz vss vss sg13_lv_nmos w=11u l=8u ng=22
XM5 tail ibp vss vss sg13_lv_nmos w=8u l=8u ng=8  $ tail
XM1 trima inn tail vss sg13_lv_nmos w=16u l=4u ng=16
XM2 trimb inp tail vss sg13_lv_nmos w=16u l=4u ng=16
XM3 trima trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6
XM4 trimb trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6
XM6 out trimb vdd vdd sg13_lv_pmos w=101u l=2u ng=101
XM7 out ibp vss vss sg13_lv_nmos w=140u l=8u ng=140
XCC trimb comp cap_cmim w=49.6u l=49.6u
XRZ comp out vss rppd w=0.5u l=28.5u b=0
XRF out pd vss rppd w=1u l=97u b=0
.ends
.subckt trimdac vdd vss ibz code0 cal trima trimb
XI0 code0_n code0 vdd vss sg13g2_inv_1
XSA0 trima code0 group0 vss sg13_lv_nmos w=1u l=0.5u
XSB0 trimb code0_n group0 vss sg13_lv_nmos w=1u l=0.5u
XU0_0_0 u0_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU0_0_1 group0 ibz u0_0_1 vss sg13_lv_nmos w=0.5u l=8u
.ends
.subckt core vdd vss inp inn pd out ibp ibz code0 cal trima trimb
XOTA vdd vss inp inn pd out ibp ibz trima trimb ota
XDAC vdd vss ibz code0 cal trima trimb trimdac
.ends
