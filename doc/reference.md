# Reference

The reference is a weak-inversion beta multiplier (m1, m2 with eight fingers, R1 of ten rppd
strips) that makes a PTAT unit of 0.33 uA. A follower m6 holds node ng at the Vgs of m1 across
R2, so R2 carries a current that falls with temperature. ibz is one PTAT unit plus a copy of the
Vgs/R2 current, and its product with R stays within 0.12 % from -20 to 85 C at tt. ibp is three
PTAT units.

| Output | typ | slow | fast | ff, wcs rppd, 85 C, 1.08 V |
|---|---|---|---|---|
| ibz (uA) | 0.998 | 0.991 | 1.029 | 0.788 |
| ibp (uA) | 0.995 | 0.742 | 1.378 | 1.074 |

These are operating points of the cell with one NMOS diode on each output, run outside CI
(schematic). The flat current falls by 21 % at fast MOS with high-sheet rppd, because Vgs falls
while R rises. Only the trim DAC takes it, and the trim span stays above 15 mV there
(doc/crossings.md). The OTA's tail and sink take ibp, which is least at the slow corner, and the
sink is sized for that corner.

## Loops

The follower closes a local loop from d1 through m6, ng and m1 back to d1. The reference_loop
bench holds it in every sign-off run. Its script (benches/reference_loop.py) takes the bias cell
from the netlist that signoff hands it, moves the gate of the follower (drain pc, gate d1,
source ng) to a new port, and drives that port from d1 through a series AC source, with the
core's two bias diodes as loads. The project's row reference_loop_margin holds the margin at
45 degrees or more.

| Corner | Local loop gain | Crossover | Phase margin |
|---|---|---|---|
| typ | 29.4 dB | 11.0 MHz | 59.5 deg |
| slow | 30.4 dB | 11.8 MHz | 63.6 deg |
| fast | 27.9 dB | 9.7 MHz | 56.6 deg |

These figures come from `signoff sim signoff/manpd.toml reference_loop --corner X` on
2026-12-25, schematic. The beta-multiplier loop, opened once at the gate of mp1 on a copy of
the cell outside CI, has a loop gain of -7.4 to -7.8 dB and no crossover at the three corners.
A 1.2 V step through 1 pF into ibz at slow moved d1 by less than 0.1 mV, with no ringing (same
run outside CI).

## Start-up

While the reference is below about a third of its value, a leaker holds the sense node high and a
weak injector pulls pg down. It acts in DC as well, so no zero-current operating point exists at
any corner, and it draws 0.05 to 0.16 uA once the reference runs. The startup bench holds the
settling time after the supply reaches 90 % (at most 1.12 us on a 1 us ramp) and sweeps vdd up and
down in DC.
