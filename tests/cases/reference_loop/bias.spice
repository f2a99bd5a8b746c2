* The cells of bench reference_loop
.subckt bias vdd vss ibp ibz
xmp1 d1 pg vdd vdd sg13_lv_pmos w=2u l=8u
xmc1 d1 d1 m1d vss sg13_lv_nmos w=6u l=2u
xm1 m1d ng vss vss sg13_lv_nmos w=2u l=4u
xmc2 pg d1 m2d vss sg13_lv_nmos w=6u l=2u
xm6 pc d1 ng vss sg13_lv_nmos w=2u l=2u
xr2_1 ng vss vss rppd w=0.5u l=42.4u b=0
xmp6 pc pc vdd vdd sg13_lv_pmos w=4u l=8u ng=2
.ends
