.subckt ota vdd vss inp inn pd out ibp ibz trima trimb

* BIAS DIODES
XMBP ibp ibp vss vss sg13_lv_nmos w=4u l=8u ng=4  $ 1 uA PTAT, four fingers for sink matching
XMBZ ibz ibz vss vss sg13_lv_nmos w=11u l=8u ng=22  $ 22 cells of 0.5u x 8u, shared with the DAC units

* INPUT PAIR AND TAIL
XM5 tail ibp vss vss sg13_lv_nmos w=8u l=8u ng=8  $ 2 uA tail, sets gm1 and slew rate
XM1 trima inn tail vss sg13_lv_nmos w=16u l=4u ng=16  $ gm/ID 25, 64 um2 for offset and flicker
XM2 trimb inp tail vss sg13_lv_nmos w=16u l=4u ng=16  $ matched to XM1

* MIRROR LOAD
* gm/ID is near 14 rather than 8 to 10 because at 1.08 V and a 0.75 V common mode a
* larger source-gate voltage leaves the pair with less than 0.1 V across it.
XM3 trima trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6  $ diode side
XM4 trimb trima vdd vdd sg13_lv_pmos w=6u l=4u ng=6  $ output side, first-stage output

* SECOND STAGE
* M6 is shorter than the load to keep its gate capacitance off the first-stage output.
XM6 out trimb vdd vdd sg13_lv_pmos w=101u l=2u ng=101  $ 39 uA in the dark, balanced against the load
* The sink mirrors the PTAT current like the tail, so I6/I3 holds over temperature and the
* offset with it. Its worst case is the slow corner (0.745 of typical), where it still holds
* M6 at 4 uA with 20 uA out of the output after 5 % Early loss at 0.19 V and a 3 sigma
* mirror error.
XM7 out ibp vss vss sg13_lv_nmos w=140u l=8u ng=140  $ class-A sink, 35 uA typical

* COMPENSATION
XCC trimb comp cap_cmim w=49.6u l=49.6u  $ 3.7 pF, GBW 1 MHz
XRZ comp out vss rppd w=0.5u l=28.5u b=0  $ 1.5/gm6 at 4 uA, zero in the left half-plane

* FEEDBACK
XRF out pd vss rppd w=1u l=97u b=0  $ 25 kOhm transimpedance
.ends
