.subckt ota vdd vss inp inn pd out ibp ibz trima trimb

* BIAS DIODES
XMBP ibp ibp vss vss sg13_lv_nmos w=2u l=8u ng=2  $ 1 uA PTAT, moderate inversion for tail matching
XMBZ ibz ibz vss vss sg13_lv_nmos w=11u l=8u ng=22  $ 22 cells of 0.5u x 8u, shared with the DAC units

* INPUT PAIR AND TAIL
XM5 tail ibp vss vss sg13_lv_nmos w=4u l=8u ng=4  $ 2 uA tail, sets gm1 and slew rate
XM1 trima inn tail vss sg13_lv_nmos w=16u l=4u ng=16  $ gm/ID 25, 64 um2 for offset and flicker
XM2 trimb inp tail vss sg13_lv_nmos w=16u l=4u ng=16  $ matched to XM1

* MIRROR LOAD
* gm/ID is near 14 rather than 8 to 10 because at 1.08 V and a 0.75 V common mode a
* larger source-gate voltage leaves the pair with less than 0.1 V across it.
XM3 trima trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6  $ diode side
XM4 trimb trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6  $ output side, first-stage output

* SECOND STAGE
* M6 is shorter than the load to keep its gate capacitance off the first-stage output.
XM6 out trimb vdd vdd sg13_lv_pmos w=93u l=2u ng=93  $ 36 uA in the dark, balanced against the load
* The sink holds M6 at 4 uA with 20 uA out of the output at ffwcs, where ibz drops to
* 0.79 uA, after a 3 sigma mirror error.
XM7 out ibz vss vss sg13_lv_nmos w=345u l=8u ng=690  $ class-A sink, 690 cells, 31.4 uA

* COMPENSATION
XCC trimb comp cap_cmim w=49.5u l=49.5u  $ 3.7 pF, GBW 1 MHz
XRZ comp out vss rppd w=0.5u l=28.9u b=0  $ 1.5/gm6 at 4 uA, zero in the left half-plane

* FEEDBACK
XRF out pd vss rppd w=1u l=97u b=0  $ 25 kOhm transimpedance
.ends
