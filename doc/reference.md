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
while R rises, and the OTA's sink is sized for it.

## Loops

The follower closes a local loop from d1 through m6, ng and m1 back to d1. We opened it at the
gate of m6 with a series AC source in a copy of the cell, and the beta-multiplier loop at the
gate of mp1, with the core's diodes as loads. These runs were made outside CI, on a copy of
cells/bias.spice with the break points brought out as ports.

| Corner | Local loop gain | Crossover | Phase margin | Beta-multiplier loop gain |
|---|---|---|---|---|
| typ | 29.4 dB | 11.0 MHz | 59.5 deg | -7.6 dB, no crossover |
| slow | 30.4 dB | 11.8 MHz | 63.6 deg | -7.8 dB, no crossover |
| fast | 27.9 dB | 9.7 MHz | 56.6 deg | -7.4 dB, no crossover |

A 1.2 V step through 1 pF into ibz at slow moved d1 by less than 0.1 mV, with no ringing. No
bench in CI holds these margins yet, so the item stands in signoff/pending.

## Start-up

While the reference is below about a third of its value, a leaker holds the sense node high and a
weak injector pulls pg down. It acts in DC as well, so no zero-current operating point exists at
any corner, and it draws 0.05 to 0.16 uA once the reference runs. The startup bench holds the
settling time after the supply reaches 90 % (at most 1.12 us on a 1 us ramp) and sweeps vdd up and
down in DC.
