.subckt trimdac vdd vss ibz code0 code1 code2 code3 code4 code5 cal trima trimb

* COMPLEMENTS
XI0 code0_n code0 vdd vss sg13g2_inv_1
XI1 code1_n code1 vdd vss sg13g2_inv_1
XI2 code2_n code2 vdd vss sg13g2_inv_1
XI3 code3_n code3 vdd vss sg13g2_inv_1
XI4 code4_n code4 vdd vss sg13g2_inv_1
XI5 code5_n code5 vdd vss sg13g2_inv_1
XIC cal_n cal vdd vss sg13g2_inv_1

* STEERING
* NMOS switches suffice because trima and trimb sit at least 0.35 V below vdd at every corner.
XSA0 trima code0 group0 vss sg13_lv_nmos w=1u l=0.5u  $ bit 0 to the diode side
XSB0 trimb code0_n group0 vss sg13_lv_nmos w=1u l=0.5u
XSA1 trima code1 group1 vss sg13_lv_nmos w=1u l=0.5u  $ bit 1 to the diode side
XSB1 trimb code1_n group1 vss sg13_lv_nmos w=1u l=0.5u
XSA2 trima code2 group2 vss sg13_lv_nmos w=1u l=0.5u  $ bit 2 to the diode side
XSB2 trimb code2_n group2 vss sg13_lv_nmos w=1u l=0.5u
XSA3 trima code3 group3 vss sg13_lv_nmos w=1u l=0.5u  $ bit 3 to the diode side
XSB3 trimb code3_n group3 vss sg13_lv_nmos w=1u l=0.5u
XSA4 trima code4 group4 vss sg13_lv_nmos w=1u l=0.5u  $ bit 4 to the diode side
XSB4 trimb code4_n group4 vss sg13_lv_nmos w=1u l=0.5u
XSA5 trima code5 group5 vss sg13_lv_nmos w=1u l=0.5u  $ bit 5 to the diode side
XSB5 trimb code5_n group5 vss sg13_lv_nmos w=1u l=0.5u
XSC trimb cal centre vss sg13_lv_nmos w=1u l=0.5u  $ centring unit while cal is high
XSD vdd cal_n centre vss sg13_lv_nmos w=1u l=0.5u  $ dumped after calibration

* UNITS
* Every unit is a stack of six 0.5u x 8u cells, the same cell as the ibz diode, so the
* 1/132 ratio holds over temperature. Each cell is its own instance to keep its own mismatch.
* The instances below are typed out by cells/trimdac_units.py.
* bit 0, 1 unit
XU0_0_0 u0_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU0_0_1 u0_0_2 ibz u0_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU0_0_2 u0_0_3 ibz u0_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU0_0_3 u0_0_4 ibz u0_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU0_0_4 u0_0_5 ibz u0_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU0_0_5 group0 ibz u0_0_5 vss sg13_lv_nmos w=0.5u l=8u
* bit 1, 2 units
XU1_0_0 u1_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU1_0_1 u1_0_2 ibz u1_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU1_0_2 u1_0_3 ibz u1_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU1_0_3 u1_0_4 ibz u1_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU1_0_4 u1_0_5 ibz u1_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU1_0_5 group1 ibz u1_0_5 vss sg13_lv_nmos w=0.5u l=8u
XU1_1_0 u1_1_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU1_1_1 u1_1_2 ibz u1_1_1 vss sg13_lv_nmos w=0.5u l=8u
XU1_1_2 u1_1_3 ibz u1_1_2 vss sg13_lv_nmos w=0.5u l=8u
XU1_1_3 u1_1_4 ibz u1_1_3 vss sg13_lv_nmos w=0.5u l=8u
XU1_1_4 u1_1_5 ibz u1_1_4 vss sg13_lv_nmos w=0.5u l=8u
XU1_1_5 group1 ibz u1_1_5 vss sg13_lv_nmos w=0.5u l=8u
* bit 2, 4 units
XU2_0_0 u2_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU2_0_1 u2_0_2 ibz u2_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU2_0_2 u2_0_3 ibz u2_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU2_0_3 u2_0_4 ibz u2_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU2_0_4 u2_0_5 ibz u2_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU2_0_5 group2 ibz u2_0_5 vss sg13_lv_nmos w=0.5u l=8u
XU2_1_0 u2_1_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU2_1_1 u2_1_2 ibz u2_1_1 vss sg13_lv_nmos w=0.5u l=8u
XU2_1_2 u2_1_3 ibz u2_1_2 vss sg13_lv_nmos w=0.5u l=8u
XU2_1_3 u2_1_4 ibz u2_1_3 vss sg13_lv_nmos w=0.5u l=8u
XU2_1_4 u2_1_5 ibz u2_1_4 vss sg13_lv_nmos w=0.5u l=8u
XU2_1_5 group2 ibz u2_1_5 vss sg13_lv_nmos w=0.5u l=8u
XU2_2_0 u2_2_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU2_2_1 u2_2_2 ibz u2_2_1 vss sg13_lv_nmos w=0.5u l=8u
XU2_2_2 u2_2_3 ibz u2_2_2 vss sg13_lv_nmos w=0.5u l=8u
XU2_2_3 u2_2_4 ibz u2_2_3 vss sg13_lv_nmos w=0.5u l=8u
XU2_2_4 u2_2_5 ibz u2_2_4 vss sg13_lv_nmos w=0.5u l=8u
XU2_2_5 group2 ibz u2_2_5 vss sg13_lv_nmos w=0.5u l=8u
XU2_3_0 u2_3_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU2_3_1 u2_3_2 ibz u2_3_1 vss sg13_lv_nmos w=0.5u l=8u
XU2_3_2 u2_3_3 ibz u2_3_2 vss sg13_lv_nmos w=0.5u l=8u
XU2_3_3 u2_3_4 ibz u2_3_3 vss sg13_lv_nmos w=0.5u l=8u
XU2_3_4 u2_3_5 ibz u2_3_4 vss sg13_lv_nmos w=0.5u l=8u
XU2_3_5 group2 ibz u2_3_5 vss sg13_lv_nmos w=0.5u l=8u
* bit 3, 8 units
XU3_0_0 u3_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_0_1 u3_0_2 ibz u3_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_0_2 u3_0_3 ibz u3_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_0_3 u3_0_4 ibz u3_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_0_4 u3_0_5 ibz u3_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_0_5 group3 ibz u3_0_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_1_0 u3_1_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_1_1 u3_1_2 ibz u3_1_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_1_2 u3_1_3 ibz u3_1_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_1_3 u3_1_4 ibz u3_1_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_1_4 u3_1_5 ibz u3_1_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_1_5 group3 ibz u3_1_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_2_0 u3_2_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_2_1 u3_2_2 ibz u3_2_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_2_2 u3_2_3 ibz u3_2_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_2_3 u3_2_4 ibz u3_2_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_2_4 u3_2_5 ibz u3_2_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_2_5 group3 ibz u3_2_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_3_0 u3_3_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_3_1 u3_3_2 ibz u3_3_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_3_2 u3_3_3 ibz u3_3_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_3_3 u3_3_4 ibz u3_3_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_3_4 u3_3_5 ibz u3_3_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_3_5 group3 ibz u3_3_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_4_0 u3_4_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_4_1 u3_4_2 ibz u3_4_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_4_2 u3_4_3 ibz u3_4_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_4_3 u3_4_4 ibz u3_4_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_4_4 u3_4_5 ibz u3_4_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_4_5 group3 ibz u3_4_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_5_0 u3_5_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_5_1 u3_5_2 ibz u3_5_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_5_2 u3_5_3 ibz u3_5_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_5_3 u3_5_4 ibz u3_5_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_5_4 u3_5_5 ibz u3_5_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_5_5 group3 ibz u3_5_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_6_0 u3_6_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_6_1 u3_6_2 ibz u3_6_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_6_2 u3_6_3 ibz u3_6_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_6_3 u3_6_4 ibz u3_6_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_6_4 u3_6_5 ibz u3_6_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_6_5 group3 ibz u3_6_5 vss sg13_lv_nmos w=0.5u l=8u
XU3_7_0 u3_7_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU3_7_1 u3_7_2 ibz u3_7_1 vss sg13_lv_nmos w=0.5u l=8u
XU3_7_2 u3_7_3 ibz u3_7_2 vss sg13_lv_nmos w=0.5u l=8u
XU3_7_3 u3_7_4 ibz u3_7_3 vss sg13_lv_nmos w=0.5u l=8u
XU3_7_4 u3_7_5 ibz u3_7_4 vss sg13_lv_nmos w=0.5u l=8u
XU3_7_5 group3 ibz u3_7_5 vss sg13_lv_nmos w=0.5u l=8u
* bit 4, 16 units
XU4_0_0 u4_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_0_1 u4_0_2 ibz u4_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_0_2 u4_0_3 ibz u4_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_0_3 u4_0_4 ibz u4_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_0_4 u4_0_5 ibz u4_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_0_5 group4 ibz u4_0_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_1_0 u4_1_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_1_1 u4_1_2 ibz u4_1_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_1_2 u4_1_3 ibz u4_1_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_1_3 u4_1_4 ibz u4_1_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_1_4 u4_1_5 ibz u4_1_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_1_5 group4 ibz u4_1_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_2_0 u4_2_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_2_1 u4_2_2 ibz u4_2_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_2_2 u4_2_3 ibz u4_2_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_2_3 u4_2_4 ibz u4_2_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_2_4 u4_2_5 ibz u4_2_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_2_5 group4 ibz u4_2_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_3_0 u4_3_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_3_1 u4_3_2 ibz u4_3_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_3_2 u4_3_3 ibz u4_3_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_3_3 u4_3_4 ibz u4_3_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_3_4 u4_3_5 ibz u4_3_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_3_5 group4 ibz u4_3_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_4_0 u4_4_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_4_1 u4_4_2 ibz u4_4_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_4_2 u4_4_3 ibz u4_4_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_4_3 u4_4_4 ibz u4_4_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_4_4 u4_4_5 ibz u4_4_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_4_5 group4 ibz u4_4_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_5_0 u4_5_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_5_1 u4_5_2 ibz u4_5_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_5_2 u4_5_3 ibz u4_5_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_5_3 u4_5_4 ibz u4_5_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_5_4 u4_5_5 ibz u4_5_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_5_5 group4 ibz u4_5_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_6_0 u4_6_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_6_1 u4_6_2 ibz u4_6_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_6_2 u4_6_3 ibz u4_6_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_6_3 u4_6_4 ibz u4_6_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_6_4 u4_6_5 ibz u4_6_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_6_5 group4 ibz u4_6_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_7_0 u4_7_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_7_1 u4_7_2 ibz u4_7_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_7_2 u4_7_3 ibz u4_7_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_7_3 u4_7_4 ibz u4_7_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_7_4 u4_7_5 ibz u4_7_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_7_5 group4 ibz u4_7_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_8_0 u4_8_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_8_1 u4_8_2 ibz u4_8_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_8_2 u4_8_3 ibz u4_8_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_8_3 u4_8_4 ibz u4_8_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_8_4 u4_8_5 ibz u4_8_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_8_5 group4 ibz u4_8_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_9_0 u4_9_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_9_1 u4_9_2 ibz u4_9_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_9_2 u4_9_3 ibz u4_9_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_9_3 u4_9_4 ibz u4_9_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_9_4 u4_9_5 ibz u4_9_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_9_5 group4 ibz u4_9_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_10_0 u4_10_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_10_1 u4_10_2 ibz u4_10_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_10_2 u4_10_3 ibz u4_10_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_10_3 u4_10_4 ibz u4_10_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_10_4 u4_10_5 ibz u4_10_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_10_5 group4 ibz u4_10_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_11_0 u4_11_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_11_1 u4_11_2 ibz u4_11_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_11_2 u4_11_3 ibz u4_11_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_11_3 u4_11_4 ibz u4_11_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_11_4 u4_11_5 ibz u4_11_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_11_5 group4 ibz u4_11_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_12_0 u4_12_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_12_1 u4_12_2 ibz u4_12_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_12_2 u4_12_3 ibz u4_12_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_12_3 u4_12_4 ibz u4_12_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_12_4 u4_12_5 ibz u4_12_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_12_5 group4 ibz u4_12_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_13_0 u4_13_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_13_1 u4_13_2 ibz u4_13_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_13_2 u4_13_3 ibz u4_13_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_13_3 u4_13_4 ibz u4_13_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_13_4 u4_13_5 ibz u4_13_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_13_5 group4 ibz u4_13_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_14_0 u4_14_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_14_1 u4_14_2 ibz u4_14_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_14_2 u4_14_3 ibz u4_14_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_14_3 u4_14_4 ibz u4_14_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_14_4 u4_14_5 ibz u4_14_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_14_5 group4 ibz u4_14_5 vss sg13_lv_nmos w=0.5u l=8u
XU4_15_0 u4_15_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU4_15_1 u4_15_2 ibz u4_15_1 vss sg13_lv_nmos w=0.5u l=8u
XU4_15_2 u4_15_3 ibz u4_15_2 vss sg13_lv_nmos w=0.5u l=8u
XU4_15_3 u4_15_4 ibz u4_15_3 vss sg13_lv_nmos w=0.5u l=8u
XU4_15_4 u4_15_5 ibz u4_15_4 vss sg13_lv_nmos w=0.5u l=8u
XU4_15_5 group4 ibz u4_15_5 vss sg13_lv_nmos w=0.5u l=8u
* bit 5, 32 units
XU5_0_0 u5_0_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_0_1 u5_0_2 ibz u5_0_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_0_2 u5_0_3 ibz u5_0_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_0_3 u5_0_4 ibz u5_0_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_0_4 u5_0_5 ibz u5_0_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_0_5 group5 ibz u5_0_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_1_0 u5_1_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_1_1 u5_1_2 ibz u5_1_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_1_2 u5_1_3 ibz u5_1_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_1_3 u5_1_4 ibz u5_1_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_1_4 u5_1_5 ibz u5_1_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_1_5 group5 ibz u5_1_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_2_0 u5_2_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_2_1 u5_2_2 ibz u5_2_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_2_2 u5_2_3 ibz u5_2_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_2_3 u5_2_4 ibz u5_2_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_2_4 u5_2_5 ibz u5_2_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_2_5 group5 ibz u5_2_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_3_0 u5_3_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_3_1 u5_3_2 ibz u5_3_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_3_2 u5_3_3 ibz u5_3_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_3_3 u5_3_4 ibz u5_3_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_3_4 u5_3_5 ibz u5_3_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_3_5 group5 ibz u5_3_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_4_0 u5_4_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_4_1 u5_4_2 ibz u5_4_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_4_2 u5_4_3 ibz u5_4_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_4_3 u5_4_4 ibz u5_4_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_4_4 u5_4_5 ibz u5_4_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_4_5 group5 ibz u5_4_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_5_0 u5_5_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_5_1 u5_5_2 ibz u5_5_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_5_2 u5_5_3 ibz u5_5_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_5_3 u5_5_4 ibz u5_5_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_5_4 u5_5_5 ibz u5_5_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_5_5 group5 ibz u5_5_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_6_0 u5_6_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_6_1 u5_6_2 ibz u5_6_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_6_2 u5_6_3 ibz u5_6_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_6_3 u5_6_4 ibz u5_6_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_6_4 u5_6_5 ibz u5_6_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_6_5 group5 ibz u5_6_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_7_0 u5_7_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_7_1 u5_7_2 ibz u5_7_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_7_2 u5_7_3 ibz u5_7_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_7_3 u5_7_4 ibz u5_7_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_7_4 u5_7_5 ibz u5_7_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_7_5 group5 ibz u5_7_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_8_0 u5_8_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_8_1 u5_8_2 ibz u5_8_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_8_2 u5_8_3 ibz u5_8_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_8_3 u5_8_4 ibz u5_8_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_8_4 u5_8_5 ibz u5_8_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_8_5 group5 ibz u5_8_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_9_0 u5_9_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_9_1 u5_9_2 ibz u5_9_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_9_2 u5_9_3 ibz u5_9_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_9_3 u5_9_4 ibz u5_9_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_9_4 u5_9_5 ibz u5_9_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_9_5 group5 ibz u5_9_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_10_0 u5_10_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_10_1 u5_10_2 ibz u5_10_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_10_2 u5_10_3 ibz u5_10_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_10_3 u5_10_4 ibz u5_10_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_10_4 u5_10_5 ibz u5_10_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_10_5 group5 ibz u5_10_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_11_0 u5_11_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_11_1 u5_11_2 ibz u5_11_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_11_2 u5_11_3 ibz u5_11_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_11_3 u5_11_4 ibz u5_11_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_11_4 u5_11_5 ibz u5_11_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_11_5 group5 ibz u5_11_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_12_0 u5_12_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_12_1 u5_12_2 ibz u5_12_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_12_2 u5_12_3 ibz u5_12_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_12_3 u5_12_4 ibz u5_12_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_12_4 u5_12_5 ibz u5_12_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_12_5 group5 ibz u5_12_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_13_0 u5_13_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_13_1 u5_13_2 ibz u5_13_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_13_2 u5_13_3 ibz u5_13_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_13_3 u5_13_4 ibz u5_13_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_13_4 u5_13_5 ibz u5_13_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_13_5 group5 ibz u5_13_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_14_0 u5_14_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_14_1 u5_14_2 ibz u5_14_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_14_2 u5_14_3 ibz u5_14_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_14_3 u5_14_4 ibz u5_14_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_14_4 u5_14_5 ibz u5_14_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_14_5 group5 ibz u5_14_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_15_0 u5_15_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_15_1 u5_15_2 ibz u5_15_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_15_2 u5_15_3 ibz u5_15_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_15_3 u5_15_4 ibz u5_15_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_15_4 u5_15_5 ibz u5_15_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_15_5 group5 ibz u5_15_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_16_0 u5_16_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_16_1 u5_16_2 ibz u5_16_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_16_2 u5_16_3 ibz u5_16_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_16_3 u5_16_4 ibz u5_16_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_16_4 u5_16_5 ibz u5_16_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_16_5 group5 ibz u5_16_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_17_0 u5_17_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_17_1 u5_17_2 ibz u5_17_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_17_2 u5_17_3 ibz u5_17_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_17_3 u5_17_4 ibz u5_17_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_17_4 u5_17_5 ibz u5_17_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_17_5 group5 ibz u5_17_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_18_0 u5_18_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_18_1 u5_18_2 ibz u5_18_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_18_2 u5_18_3 ibz u5_18_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_18_3 u5_18_4 ibz u5_18_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_18_4 u5_18_5 ibz u5_18_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_18_5 group5 ibz u5_18_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_19_0 u5_19_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_19_1 u5_19_2 ibz u5_19_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_19_2 u5_19_3 ibz u5_19_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_19_3 u5_19_4 ibz u5_19_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_19_4 u5_19_5 ibz u5_19_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_19_5 group5 ibz u5_19_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_20_0 u5_20_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_20_1 u5_20_2 ibz u5_20_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_20_2 u5_20_3 ibz u5_20_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_20_3 u5_20_4 ibz u5_20_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_20_4 u5_20_5 ibz u5_20_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_20_5 group5 ibz u5_20_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_21_0 u5_21_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_21_1 u5_21_2 ibz u5_21_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_21_2 u5_21_3 ibz u5_21_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_21_3 u5_21_4 ibz u5_21_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_21_4 u5_21_5 ibz u5_21_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_21_5 group5 ibz u5_21_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_22_0 u5_22_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_22_1 u5_22_2 ibz u5_22_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_22_2 u5_22_3 ibz u5_22_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_22_3 u5_22_4 ibz u5_22_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_22_4 u5_22_5 ibz u5_22_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_22_5 group5 ibz u5_22_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_23_0 u5_23_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_23_1 u5_23_2 ibz u5_23_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_23_2 u5_23_3 ibz u5_23_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_23_3 u5_23_4 ibz u5_23_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_23_4 u5_23_5 ibz u5_23_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_23_5 group5 ibz u5_23_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_24_0 u5_24_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_24_1 u5_24_2 ibz u5_24_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_24_2 u5_24_3 ibz u5_24_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_24_3 u5_24_4 ibz u5_24_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_24_4 u5_24_5 ibz u5_24_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_24_5 group5 ibz u5_24_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_25_0 u5_25_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_25_1 u5_25_2 ibz u5_25_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_25_2 u5_25_3 ibz u5_25_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_25_3 u5_25_4 ibz u5_25_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_25_4 u5_25_5 ibz u5_25_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_25_5 group5 ibz u5_25_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_26_0 u5_26_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_26_1 u5_26_2 ibz u5_26_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_26_2 u5_26_3 ibz u5_26_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_26_3 u5_26_4 ibz u5_26_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_26_4 u5_26_5 ibz u5_26_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_26_5 group5 ibz u5_26_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_27_0 u5_27_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_27_1 u5_27_2 ibz u5_27_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_27_2 u5_27_3 ibz u5_27_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_27_3 u5_27_4 ibz u5_27_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_27_4 u5_27_5 ibz u5_27_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_27_5 group5 ibz u5_27_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_28_0 u5_28_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_28_1 u5_28_2 ibz u5_28_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_28_2 u5_28_3 ibz u5_28_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_28_3 u5_28_4 ibz u5_28_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_28_4 u5_28_5 ibz u5_28_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_28_5 group5 ibz u5_28_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_29_0 u5_29_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_29_1 u5_29_2 ibz u5_29_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_29_2 u5_29_3 ibz u5_29_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_29_3 u5_29_4 ibz u5_29_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_29_4 u5_29_5 ibz u5_29_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_29_5 group5 ibz u5_29_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_30_0 u5_30_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_30_1 u5_30_2 ibz u5_30_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_30_2 u5_30_3 ibz u5_30_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_30_3 u5_30_4 ibz u5_30_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_30_4 u5_30_5 ibz u5_30_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_30_5 group5 ibz u5_30_5 vss sg13_lv_nmos w=0.5u l=8u
XU5_31_0 u5_31_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XU5_31_1 u5_31_2 ibz u5_31_1 vss sg13_lv_nmos w=0.5u l=8u
XU5_31_2 u5_31_3 ibz u5_31_2 vss sg13_lv_nmos w=0.5u l=8u
XU5_31_3 u5_31_4 ibz u5_31_3 vss sg13_lv_nmos w=0.5u l=8u
XU5_31_4 u5_31_5 ibz u5_31_4 vss sg13_lv_nmos w=0.5u l=8u
XU5_31_5 group5 ibz u5_31_5 vss sg13_lv_nmos w=0.5u l=8u
* centring unit
XUc_0 uc_1 ibz vss vss sg13_lv_nmos w=0.5u l=8u
XUc_1 uc_2 ibz uc_1 vss sg13_lv_nmos w=0.5u l=8u
XUc_2 uc_3 ibz uc_2 vss sg13_lv_nmos w=0.5u l=8u
XUc_3 uc_4 ibz uc_3 vss sg13_lv_nmos w=0.5u l=8u
XUc_4 uc_5 ibz uc_4 vss sg13_lv_nmos w=0.5u l=8u
XUc_5 centre ibz uc_5 vss sg13_lv_nmos w=0.5u l=8u
.ends
