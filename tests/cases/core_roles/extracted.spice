* core, extracted by Magic
.subckt core vdd vss inp inn pd out ibp ibz code0 cal trima trimb
X0 trima inn a_10_20# vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=4u
X1 a_10_20# inn trima vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=4u
X2 trimb inp a_10_20# vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=16u l=4u
X3 trima trima vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=6u l=4u
X4 vdd trima trimb vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=6u l=4u
X5 vdd trimb out vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=101u l=2u
X6 out ibp vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=70u l=8u
X7 vss ibp out vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=70u l=8u
X8 a_10_20# ibp vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=8u
X9 ibp ibp vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=8u
X10 ibz ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=11u l=8u
X11 a_30_40# ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u
X12 a_50_60# ibz a_30_40# vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u
X13 trima code0 a_50_60# vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u
X14 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u
X15 a_70_80# code0 vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u
X16 comp trimb cap_cmim w=49.6u l=49.6u
X17 comp out vss rppd w=0.5u l=28.5u
X18 pd a_90_10# vss rppd w=1u l=48.5u
+ b=0
X19 a_90_10# out vss rppd w=1u l=48.5u b=0
Cw0 out vss 1.2e-14
.ends
