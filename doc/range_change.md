# Range change with the code held

The calibration logic keeps its code when `range` changes after done. A range change is made when
the light is high, and a search restarted then takes the photocurrent for offset (with 100 uA
present at slow, +1.04 mV once the light went). A power-up in either range still calibrates in that
range, and a change that the first synchronising flop takes before the edge that would raise done
still restarts the search, as the README's Calibration section describes. This note records what
the held code leaves in the new range.

The first figures below come from runs made with `signoff sim` on the extracted core with merged
fingers, before the reduced netlist kept every matched finger. The sign-off run and the five-sample
run at the end of this note are on the separate fingers. In every run the reference, switches,
latch and range block are schematics.

## Held code on the DC bench

benches/range_hold.sp finds the code by operating points in one range, with the drift bench's
search (six trials, then the nearer of the last code above the reference and the next one up). It
then alters the range source and reads the offset with that code in the other range. The first pass
searches in the 25 kOhm range and reads in the 200 uA range (up), the second the reverse (down).
The code and range sources are altered, never the parameters, so each sample keeps its mismatch.

We ran `signoff sim signoff/manpd.toml range_hold --corner C --samples 5 --seed 1 -j 2` for C = typ,
slow, fast and skew on 2026-12-25 at commit 8e8b971. Every sample found the same code in both
ranges, so the offset held in the other range equals that range's own trimmed offset, and one table
gives both directions.

| Corner | Seed | Code | Offset, 25 kOhm range (mV) | Offset, 200 uA range (mV) |
|---|---|---|---|---|
| typ | 10001 | 30 | -0.02 | -0.07 |
| typ | 10002 | 30 | +0.16 | +0.07 |
| typ | 10003 | 35 | +0.08 | +0.03 |
| typ | 10004 | 33 | +0.07 | +0.01 |
| typ | 10005 | 33 | +0.16 | +0.07 |
| slow | 10001 | 30 | +0.00 | +0.04 |
| slow | 10002 | 30 | +0.22 | +0.22 |
| slow | 10003 | 35 | -0.10 | -0.07 |
| slow | 10004 | 33 | -0.03 | -0.01 |
| slow | 10005 | 33 | +0.10 | +0.09 |
| fast | 10001 | 30 | -0.14 | -0.22 |
| fast | 10002 | 30 | +0.02 | -0.08 |
| fast | 10003 | 35 | +0.10 | +0.03 |
| fast | 10004 | 33 | +0.05 | -0.03 |
| fast | 10005 | 33 | +0.12 | +0.00 |
| skew | 10001 | 31 | -0.11 | -0.02 |
| skew | 10002 | 31 | +0.11 | +0.01 |
| skew | 10003 | 36 | +0.02 | +0.09 |
| skew | 10004 | 33 | +0.21 | +0.25 |
| skew | 10005 | 34 | +0.27 | +0.08 |

The worse direction (offset_held_mv, project row offset_range_held, within +-1 mV) reaches +0.16 mV
at typ, +0.22 mV at slow, -0.22 mV at fast and +0.27 mV at skew. The range moves the offset at a
given code by -0.09 to -0.05 mV at typ, -0.004 to +0.04 mV at slow, -0.12 to -0.07 mV at fast and
-0.19 to +0.09 mV at skew (change_up_mv). The four corners took 5.8 CPU-minutes in all.

## Whole channel under light

benches/mode_change.sp runs the whole channel with the logic in d_cosim for 460 us. The parameter
`direction` sets the way:

| direction | Power-up range | Light across the change | New range |
|---|---|---|---|
| 1 | 25 kOhm | 20 uA | 200 uA |
| -1 | 200 uA | 15 uA | 25 kOhm |

The search runs dark and ends at 391.5 us. The photocurrent rises at 395 us with a 1 us ramp into
the 2 pF photodiode model of benches/channel_sources.inc, the range changes at 405 us (midway
between two rising clock edges), and the light falls at 440 us with a 1 us ramp. The settled value
under light is the mean of `out` from 437 to 440 us, and cycles_after_change counts the cycles from
the change to the last time `out` lies more than 1 mV from it, rounded up. offset_after_mv is the
mean of `out` against `vref` from 455 to 460 us.

We ran `signoff sim signoff/manpd.toml mode_change --corner typ -j 2` on 2026-12-25 at commit
8e8b971. It took 5.2 CPU-minutes for the two runs.

| direction | Code at power-up | Code at the end | Done held | Offset at power-up (mV) | Settling (us) | cycles_after_change | offset_after_mv (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 32 | 32 | yes | -0.22 | 4.11 | 5 | -0.20 |
| -1 | 32 | 32 | yes | -0.15 | 1.41 | 2 | -0.23 |

Both rows are met (offset within +-1 mV, at most 400 cycles). They run at typ alone, because each
run is a whole-circuit transient, and offset_range_held holds the held code with mismatch at every
corner.

## On the separate fingers

In the sign-off run of 2026-12-26 at commit 0e0c08a (README), on the core with separate fingers
and with the range's Miller capacitor in place, range_hold gave -0.38 to +0.28 mV at typ, -0.30 to
+0.28 mV at slow, +0.04 to +0.22 mV at fast and -0.67 to +0.25 mV at skew. The mode-change bench,
now clocked digitally and powered up from a 4 us ramp, gave -0.20 mV after 4 cycles up and -0.23 mV
after 2 cycles down.

## Five samples through the whole channel

`make range-change SEED=1` runs the mode-change bench both ways on seeds 10001 to 10005 at typ,
beside the nominal run each way, and prints a line for each sample. We ran it on 2026-12-26 at
commit 0e0c08a, on the separate fingers with the bench of the sign-off run. It took 8 min 32 s on
two cores, `make all` included, and the nominal runs repeated the sign-off figures.

| Seed | direction | Code, held | Offset at power-up (mV) | Settling (us) | cycles_after_change | offset_after_mv (mV) |
|---|---|---|---|---|---|---|
| 10001 | 1 | 33 | +0.01 | 3.74 | 4 | +0.08 |
| 10001 | -1 | 33 | +0.04 | 1.33 | 2 | +0.02 |
| 10002 | 1 | 31 | -0.09 | 3.83 | 4 | -0.05 |
| 10002 | -1 | 31 | -0.07 | 1.45 | 2 | -0.09 |
| 10003 | 1 | 34 | -0.39 | 3.88 | 4 | -0.31 |
| 10003 | -1 | 33 | +0.19 | 1.47 | 2 | +0.15 |
| 10004 | 1 | 34 | -0.08 | 3.84 | 4 | -0.08 |
| 10004 | -1 | 34 | -0.05 | 1.44 | 2 | -0.08 |
| 10005 | 1 | 31 | -0.19 | 3.83 | 4 | -0.09 |
| 10005 | -1 | 31 | -0.11 | 1.45 | 2 | -0.19 |

Done stayed high and the code held through every change. All ten runs met both rows, with the
offset after the change from -0.31 to +0.15 mV and at most 4 cycles.

## First five-sample run

The first run of the target, on 2026-12-25 at commit d01f1ac on the merged fingers with the analog
clock and a 200 ns step, met both rows in nine runs of ten (offset after the change -0.31 to +0.17
mV, at most 5 cycles). The run of seed 10004 down stopped during the power-up search in the 200 uA
range with a timestep too small at 133.5 us, at the strobe of the third trial, before the light and
the range change, so it gave no figure and counted as a miss. With a 50 ns step that deck ran
through (code 29 held, 2 cycles, +0.13 mV). The cal benches now hold the step to 100 ns and run at
tighter tolerances (doc/failures.md), and the stop did not come back in the runs above.
