Design review
=============

The plan of manpd was reviewed before any circuit was drawn. Each finding below was worked by hand
on a concrete case, and the plan was changed before the circuits were written. A second read of the
plan added case R2-1, and a review of the changes after the first cut (offset over temperature, the
drawn core and the 200 uA range) added findings 12 to 16. The table keeps the failing case, its
severity, the fix, the test or run that covers it and its status. Figures named "sign-off run" come
from `signoff run signoff/manpd.toml` of 2026-12-25 with the core drawn and extracted and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - At slow and 20 uA, a sink mirrored from a T/R current falls to about 21.6 uA. After the Early
       effect and mirror mismatch M6 keeps 0 to 1.6 uA, the nulling zero moves to the right half plane
       and the phase margin collapses.
     - high
     - The sink takes the temperature-flat current (PTAT plus Vgs/R), with a long sink L and Rz set from
       gm6 at the lowest M6 current.
     - loop bench at every corner, iph = 20 uA, printing i_sink_ua and i_m6_ua
     - Fixed, then changed with finding 6. The first cut took the sink from ibz (690 cells, 31.4 uA
       typical). The drift fix mirrors it from ibp with 140 fingers (35 uA typical), sized for the
       slow corner, where the PTAT current is least. M6 keeps 4.57 uA at slow and 20 uA (project
       row m6_current_slow) and the margin is 67.3 to 78.2 deg over the corners (sign-off run).
   * - 2
     - The sign chain from latch to SAR bit was open. One stray inversion on cmp drives the search to
       code 0 or 63, and one on follow or short leaves the OTA open loop after done.
     - high
     - Sign table in the plan. Every logic line crosses one kit buffer, so it keeps its sense.
     - cal at typical with five seeds of both signs of raw offset, final codes on both sides of 32;
       dac bench moves out down as the code rises; logic bench on the model with offsets of both
       signs and beyond each end of the span; planted fault sar_keep_sense
     - Covered. Typical seeds 1 to 5 start at -0.62 to +1.46 mV and end on codes 31 to 34. A higher
       code lowers out (dac bench at typ: +16.0 to +18.8 mV at code 0, -20.2 to -17.1 mV at code 63).
       Sign-off run. In the first cut, the done-state levels gave out within 0.16 mV of vref after
       calibration (schematic, outside CI). The logic bench ends all 26 searches on the expected code,
       0 and 63 beyond the ends, and the search with the kept-bit sense inverted fails 26 of them and
       four reset checks (sign-off run, planted fault).
   * - 3
     - With Rf wired to inn, the short phase closes out, Rf, inn, S_sh and vref into a loop with a gain
       of 5 to 6, so a 5 mV latch offset becomes about 1 mV of trim error.
     - high
     - Rf runs from out to pd, and S_in joins pd to inn, so S_sh carries no current in the short phase.
     - cal prints i_ssh_na (current in S_sh in the first short phase) and strobe_gain (out - vref at the
       first strobe over the follow-phase residual)
     - Covered. i_ssh_na is 0.002 to 0.039 nA, and strobe_gain is 192 to 198 at typ, 153 to 163 at
       slow and 235 to 247 at fast, five seeds each (sign-off run).
   * - 4
     - DAC mismatch was missing from the offset budget. Searches often end on the 31/32 carry, where an
       8 nA unit of 4 um2 gives about 1.2 LSB of step error at 3 sigma.
     - medium
     - Units of about 25 um2 (sigma below 2 %), and the budget holds (0.5 + DNL) LSB.
     - dac bench steps all 64 codes and prints step_error_lsb, five samples at every corner (project row
       dac_step_error)
     - Covered. Worst step error 0.25, 0.31 and 0.20 LSB at typ, slow and fast with five seeds each
       (sign-off run).
   * - 5
     - Benches that start from an operating point can find the beta multiplier at zero current and then
       judge a dead channel.
     - medium
     - The start-up branch injects in DC as well as in transients. Every operating-point deck prints
       ibias_ua and prints no figure when the reference is dead.
     - startup bench sweeps vdd up and down in DC at every corner; each operating-point deck run once
       with a nodeset at the zero state
     - Covered. The startup bench sweeps vdd up and down at every corner and never falls below
       0.99 uA above 1.0 V (0.992, 0.988 and 1.020 uA at typ, slow and fast, sign-off run). In the
       first cut the dc, ac, noise, loop and dac decks were each run once at typ with a nodeset at
       the zero state and reached 0.99 uA (schematic, outside CI). The supply and cal benches start
       from a supply ramp.
   * - 6
     - Calibrated cold and run hot, a trim that scales with absolute temperature leaves about 0.8 mV on a
       2 sigma part.
     - medium
     - DAC units take the flat current, so the trim is set by I R and holds over temperature.
     - run at corners and crossings: cal at -20 C, the code held, follower at 27 and 85 C
     - Fixed. With the code held and no mismatch the first cut drifted by 0.94 mV from -20 to 85 C.
       Operating points of the core showed Vsg6 - Vsg3 moving by 27 mV, because I6/I3 fell from 33.7
       to 24.5 with a flat sink against the PTAT tail. Giving M6 the load's L changed nothing
       (0.95 mV), and a PTAT sink took the drift to 0.06 mV. The drift bench now holds it with five
       seeds at every corner (project row offset_drift, +-0.5 mV). Sign-off run: 0.06 to 0.07 mV at
       typ, 0.29 to 0.36 mV at slow (calibrated at -20 C, run at 85 C) and -0.15 to -0.10 mV at
       fast. The trim scale is still flat (LSB 0.575, 0.582 and 0.596 mV at -20, 27 and 85 C,
       first cut).
   * - 7
     - A photocurrent present during calibration shifts the trim by Iph Rf / (1 + G), 0.1 to 0.17 mV
       per uA.
     - medium
     - None in the circuit. Calibration runs with the laser off, and the datasheet states the largest
       photocurrent for which the offset row holds.
     - run at corners and crossings: cal at slow with 1 uA present
     - Measured outside CI at typ, slow and fast with seeds 30001 and 30002 and 0.5, 1, 5 and 10 uA
       of light until done (doc/crossings.md, schematic). No code moved at 0.5 or 1 uA. The
       input-referred shift is 0.048, 0.087 and 0.022 mV per uA at typ, slow and fast, which is
       Iph Rf (1/(1 + G) - 1/A) with the OTA's DC gain A of about 300, below the plan's estimate.
       Where the light moved the code it moved it by one step, and the worst part ended at +0.84 mV
       (slow, 10 uA), still within the +-1 mV row.
   * - 8
     - The pair alone was budgeted for white noise. The PMOS load and the DAC shot noise add about 24 and
       16 nV/rtHz, so the white input noise at fast is about 0.87 nA.
     - medium
     - Budget en of about 47 nV/rtHz, pair WL of 30 um2 or more and load gm/ID of 8 to 10 for flicker.
     - noise bench, mid code, printing the pair, load and DAC shares
     - Covered. 0.90, 0.82 and 1.02 nA at typ, slow and fast. At fast the pair gives 30 %, the load
       50 %, the DAC 3 % and Rf 12 % of the noise power. Estimated from .noise (sign-off run).
   * - 9
     - The CPU table left out planted faults, the core's own configuration and the builds, and the cal
       run time was a guess.
     - medium
     - CPU table completed, and the first whole-circuit cal run at slow is timed.
     - timing of the cal bench at slow, recorded in doc/timing.md
     - Covered. The first cal runs took 4 min 9 s at typ and 3 min 44 s at slow on the schematic, and
       7 min 25 s at typ on the extracted core, one sample on one thread. The clean-clone CI run took
       22 min 34 s on 8 cores, and 23 min 18 s with the model, logic and flow benches and four
       planted faults (doc/timing.md).
   * - 10
     - The slew rate was claimed as 0.5 V/us, but the tail at slow gives 0.35 V/us.
     - low
     - Budget line set to 0.3 V/us or more at slow, against 0.24 V/us for a full-scale 150 kHz sine.
     - run at corners: step response at slow
     - Covered. A step of the photocurrent at slow slews at 0.40 and 0.35 V/us in the two directions,
       above the 0.24 V/us of a full-scale 150 kHz sine (first cut, run once outside CI, schematic).
       The tail and Cc did not change since.
   * - 11
     - With high-sheet passives at 85 C and 1.08 V, full scale puts out at 0.194 V, below the 0.20 V floor
       of the plan.
     - medium
     - Output range 0.19 to 0.75 V, with the sink still saturated at 0.19 V.
     - run at crossings: dc at high-sheet rppd, 85 C and 1.08 V
     - Covered. At that crossing out reaches 0.199 V at 20 uA and the sink stays saturated (first cut,
       run once outside CI, schematic).
   * - R2-1
     - The flat current is PTAT plus Vgs/R. At fast MOS Vgs falls, so with high-sheet rppd the sink is
       lowest (about 23.7 uA against 25.6 uA), M6 keeps about 2.3 uA at 20 uA and the phase margin is
       lost. The locked corners pair ff with low-sheet rppd and never show it.
     - high
     - Sink budgeted at fast MOS with high-sheet rppd, its ratio raised so that M6 keeps 4 uA there.
     - project rows phase_margin_ffwcs and m6_current_ffwcs: loop bench at the fast corner with 1.08 V
       and the high rppd sheet, iph = 20 uA
     - Fixed in the first cut by a larger flat sink (M6 5.36 uA, 64.5 deg). With the PTAT sink of
       finding 6 this crossing is no longer the sink's worst case, and the rows stay: 16.95 uA and
       69.2 deg (sign-off run).
   * - 12
     - If the drift were fixed by giving M6 the load's L = 4 um at the load's current density, M6
       would put about 790 um2 of gate on the first-stage output and the margin at slow and 20 uA
       would fall to about 45 deg.
     - high
     - Let the first drift simulation decide the cause. If M6 and the load must share L, rederive Cc,
       Rz and the least M6 current with make size and 60 deg at slow and 20 uA as a constraint.
     - loop at every corner and the crossing rows after the drift fix; noise and offset rows rerun
     - Not needed. The simulation put the drift on the current ratio, not on L (finding 6), so M6
       keeps L = 2 um. make size was rerun for the PTAT sink (Cc 49.6 um, Rz 28.5 um, M6 101
       fingers). Margins 67.3 to 78.2 deg at 0 and 20 uA, 69.2 deg at the ff and high-sheet crossing,
       noise 0.82 to 1.02 nA, offset after calibration -0.36 to +0.24 mV (sign-off run).
   * - 13
     - A PTAT sink boost of 230 uA for the 200 uA range leaves 190 uA at slow after the Early and
       mirror allowances, so the output clips. A flat boost undoes the drift fix. A 33 uA sink in the
       25 kOhm range leaves 3.8 uA for M6, not 4.
     - high
     - Boost of about 250 uA from ibp, and the 25 kOhm sink at 33.3 uA or more.
     - loop at slow with 200 uA, printing the sink and M6 currents
     - Covered. The boost is mirrored from ibp in two steps, with the first mirror cascoded from
       vref, and its 305 fingers of 1 x 4 um carry about 340 uA in the dark at typical. At slow and
       200 uA the two sinks keep 234.5 uA (project row sink_range_slow, at least 204 uA). The 25 kOhm
       sink is 35 uA typical and leaves M6 4.57 uA at slow and 20 uA (project row m6_current_slow).
       The range block's crossings keep at least 234.5 uA (doc/crossings.md). Sign-off run of
       2026-12-25 at commit 7966f64.
   * - 14
     - With 283 uA in the dark M6's Vsg rises by 0.20 to 0.25 V, which is 8 to 10 mV of input offset,
       3 mV of drift and 0.2 V less drain margin for M2. A range change after done leaves the output
       8 to 10 mV off.
     - high
     - A switched section M6b carries the boost at M6's density, and the logic restarts the search
       on each synchronised range edge.
     - cal in the range at every corner, a mode-change bench, dac in the range
     - Covered. M6b has 873 of M6's fingers, the boost-to-sink ratio at slow. The ratio stays within
       -1.2 to +4.3 % of M6b's over the corners (operating points of the nominal sample on the
       drift deck, outside CI), so M6 keeps close to its 25 kOhm current. The logic restarts the search on
       every synchronised range edge (logic bench and Icarus reset test). In the sign-off run of
       2026-12-25 at commit 7966f64: a power-up calibration in the range leaves -0.27 to +0.24 mV
       over five seeds at each corner, done at cycle 387 (project rows offset_trimmed_range and
       cal_cycles_range); the mode-change bench (benches/mode_change.sp) calibrates in the 25 kOhm
       range, changes to the 200 uA range with the laser off, and the new search ends 387 cycles
       after the change at -0.20 to +0.25 mV over the three corners (offset_after_range_change,
       cycles_after_range_change); the drift in the range is -0.16 to +0.44 mV (offset_drift_range)
       and the trim span in the range 17.3 to 19.4 mV (trim_span_range).
   * - 15
     - A drift budget on top of the 3 sigma after-trim budget allows 1.35 mV hot, a DC search cannot
       show the absolute offset, and alterparam with reset may redraw the mismatch.
     - medium
     - Measure the drift as the change of offset with the code held, against the calibration
       temperature, with the code set by alter on the code sources.
     - drift bench, five samples, every corner (project row offset_drift)
     - Covered. benches/drift.sp searches the code in DC by alter on the code sources and holds it at
       -20 and 85 C. A rerun of one sample at the calibration temperature after the search gave
       the same offset to six digits, so the change of temperature keeps the mismatch. Drift -0.15 to +0.36 mV over the three corners (sign-off run). A part calibrated cold
       stays within the +-1 mV row hot only against the measured after-trim spread, not the 3 sigma
       budget.
   * - 16
     - core_ac with ideal bias currents would not follow T/R and would read the margin 10 to 13 deg
       high at slow.
     - medium
     - core_ac closes the loop around the extracted core with the reference, S_in and the latch on
       transistors.
     - core_ac at three corners in signoff/core.toml
     - Covered. core_ac is the channel's transimpedance bench (benches/ac.sp) with the reference,
       switches and latch as schematics around the extracted core. Bandwidth 1131 kHz at slow, the
       row's worst (`signoff run signoff/core.toml`, 2026-12-25).
