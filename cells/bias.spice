.subckt bias vdd vss ibp ibz

* PTAT CORE
* m2 is cascoded because a longer L barely lowers the Vds dependence of the lv NMOS in weak
* inversion. Without it, ibp moves by 7 % between 1.08 V and 1.32 V.
xmp1 d1 pg vdd vdd sg13_lv_pmos w=2u l=8u             $ PTAT unit of 0.33 uA, long L for output resistance
xmp2 pg pg vdd vdd sg13_lv_pmos w=2u l=8u             $ same unit, diode side
xmc1 d1 d1 m1d vss sg13_lv_nmos w=6u l=2u             $ matches mc2, so m1 and m2 see the same drain voltage
xm1 m1d ng vss vss sg13_lv_nmos w=2u l=4u             $ W/L of 0.5 sets the Vgs slope that cancels the PTAT slope
xmc2 pg d1 m2d vss sg13_lv_nmos w=6u l=2u             $ wide for a low Vgs, headroom at 1.08 V and -20 C
xm2 m2d ng ns vss sg13_lv_nmos w=16u l=4u ng=8        $ eight fingers of m1, n UT ln 8 across R1
xr1_1 ns n1_1 vss rppd w=0.5u l=42.4u b=0             $ R1 of ten strips sets the PTAT unit
xr1_2 n1_1 n1_2 vss rppd w=0.5u l=42.4u b=0
xr1_3 n1_2 n1_3 vss rppd w=0.5u l=42.4u b=0
xr1_4 n1_3 n1_4 vss rppd w=0.5u l=42.4u b=0
xr1_5 n1_4 n1_5 vss rppd w=0.5u l=42.4u b=0
xr1_6 n1_5 n1_6 vss rppd w=0.5u l=42.4u b=0
xr1_7 n1_6 n1_7 vss rppd w=0.5u l=42.4u b=0
xr1_8 n1_7 n1_8 vss rppd w=0.5u l=42.4u b=0
xr1_9 n1_8 n1_9 vss rppd w=0.5u l=42.4u b=0
xr1_10 n1_9 vss vss rppd w=0.5u l=42.4u b=0

* VGS OVER R2
* m6 follows d1 and holds ng on the Vgs of m1, so R2 carries Vgs/R without loading the PTAT pair.
xm6 pc d1 ng vss sg13_lv_nmos w=2u l=2u               $ follower, short L keeps d1 low at 1.08 V
xr2_1 ng n2_1 vss rppd w=0.5u l=42.4u b=0             $ R2 of seventeen strips gives 0.67 uA
xr2_2 n2_1 n2_2 vss rppd w=0.5u l=42.4u b=0
xr2_3 n2_2 n2_3 vss rppd w=0.5u l=42.4u b=0
xr2_4 n2_3 n2_4 vss rppd w=0.5u l=42.4u b=0
xr2_5 n2_4 n2_5 vss rppd w=0.5u l=42.4u b=0
xr2_6 n2_5 n2_6 vss rppd w=0.5u l=42.4u b=0
xr2_7 n2_6 n2_7 vss rppd w=0.5u l=42.4u b=0
xr2_8 n2_7 n2_8 vss rppd w=0.5u l=42.4u b=0
xr2_9 n2_8 n2_9 vss rppd w=0.5u l=42.4u b=0
xr2_10 n2_9 n2_10 vss rppd w=0.5u l=42.4u b=0
xr2_11 n2_10 n2_11 vss rppd w=0.5u l=42.4u b=0
xr2_12 n2_11 n2_12 vss rppd w=0.5u l=42.4u b=0
xr2_13 n2_12 n2_13 vss rppd w=0.5u l=42.4u b=0
xr2_14 n2_13 n2_14 vss rppd w=0.5u l=42.4u b=0
xr2_15 n2_14 n2_15 vss rppd w=0.5u l=42.4u b=0
xr2_16 n2_15 n2_16 vss rppd w=0.5u l=42.4u b=0
xr2_17 n2_16 vss vss rppd w=0.5u l=42.4u b=0

* OUTPUTS
xmp6 pc pc vdd vdd sg13_lv_pmos w=4u l=8u ng=2        $ two units, diode of the Vgs/R mirror
xmpp ibp pg vdd vdd sg13_lv_pmos w=6u l=8u ng=3       $ three PTAT units make 1 uA
xmza ibz pg vdd vdd sg13_lv_pmos w=2u l=8u            $ one PTAT unit cancels the Vgs slope
xmzb ibz pc vdd vdd sg13_lv_pmos w=4u l=8u ng=2       $ 1:1 with mp6, 0.67 uA

* START-UP
* While the reference is below about a third of its value, the leaker holds sense high and the
* injector pulls pg down. This acts in DC as well, so no zero-current operating point exists.
xms1 sense vss vdd vdd sg13_lv_pmos w=0.15u l=60u     $ leaker, 0.05 to 0.16 uA over the corners
xms2 sense ng vss vss sg13_lv_nmos w=2u l=4u          $ copy of m1, outruns the leaker above a third
xms3 pg sense vss vss sg13_lv_nmos w=0.15u l=10u      $ injector, weak to limit the overshoot
.ends
