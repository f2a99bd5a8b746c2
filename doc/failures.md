# Design failures

Each entry gives the symptom, the cause and the fix, in the order they were met.

## Reference

- **Mirror ratio off by 4 %.** A 4 um PMOS output gave 4.3 % less than twice a 2 um diode. The kit's PMOS current depends on width beyond W/L. Every mirror device in the reference is now built from 2 um fingers.
- **Flat output from one NMOS copy ran high.** An NMOS copy of m1 sinking from the Vgs/R node gave 7.5 % too much current at typical and 18 % at fast, because its drain followed vdd and m1's did not. ibz is now the sum of two PMOS drains, one PTAT unit and one Vgs/R copy.
- **Supply dependence of 7 %.** ibp moved 6.7 % and ibz 3.4 % from 1.08 to 1.32 V. The lv NMOS in weak inversion changes about 6 % per 0.1 V of Vds even at L = 4 to 8 um. A cascode on m2, matched by a diode level shift on m1, fixed it, and 1.08 V at -20 C still has the headroom.
- **Start-up injector partly on at -20 C.** The sense node sat at 0.21 V and 14 nA flowed into pg, because the sense device had not been rescaled when m1 changed. The sense device is now an exact copy of m1.
- **Start-up overshoot of 2.4 times.** A strong injector (0.3/2 um) overshot at slow and leaked enough at fast and 85 C to move ibz by 0.8 %. It is now 0.15/10 um.
