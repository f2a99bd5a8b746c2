Design review
=============

The plan of manpd was reviewed before any circuit was drawn. Each finding below was worked by hand
on a concrete case, and the plan was changed before the circuits were written. A second read of the
plan added case R2-1, and a review of the changes after the first cut (offset over temperature, the
drawn core and the 200 uA range) added findings 12 to 16. A review of the built channel added
findings 17 to 21, and a review of the plan's sections on the class-AB stage and the drawn channel
added 22 to 26. The table keeps the failing case, its
severity, the fix, the test or run that covers it and its status. Figures named "sign-off run" come
from `signoff run signoff/manpd.toml` of 2026-12-25 with the core drawn and extracted and the other
blocks as schematics. Rows 17 to 26 name the sign-off run of 2026-12-26 at commit 0e0c08a, with
the core's matched fingers kept separate.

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
       and the trim span in the range 17.3 to 19.4 mV (trim_span_range). Changed with finding 20: the
       logic now keeps its code on a range change after done.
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
   * - 17
     - At fs, 85 C and 1.08 V the input pair has 81 mV of Vds against 138 mV of Vdsat, and the offset
       moves with the supply. None of the three corners reaches it, and the drift bench never moves
       the supply.
     - high
     - A fourth corner, skew (fs, 1.08 V, 85 C), for every row that names no corners. The pair keeps
       30 mV above Vdsat at skew and at ss, 85 C, 1.08 V as a constraint of make size, with the load
       and M6 moved together. The drift bench gains a supply axis.
     - every short row at skew; drift calibrated at -20 C and 1.32 V and read at 85 C and 1.08 V, and
       the reverse; pair Vds - Vdsat from the stage bench
     - Partly covered. The skew corner is in the lock and every row without corners met there in the
       sign-off run: 24.98 kOhm, 0.092 %, 1082 kHz, 0.00 dB, 74.0 deg, 1.08 nA, trim span 18.3 mV,
       start-up 0.58 us, reference loop 58.7 deg, model 0.0055 %, and the range rows. The headroom
       constraint, the drift's supply axis and the drift rows at skew come with the class-AB stage,
       where M6 moves with the load.
   * - 18
     - ibp has sigma 3.4 %, which the sink budget left out. At slow and 20 uA M6 runs from 2.65 to
       6.12 uA over 20 seeds, and one seed has 58.7 deg of margin with the top's output load.
     - high
     - ibp sigma of 1 % or less from larger reference mirrors; m6_current_slow and a margin row at
       slow and full scale take samples.
     - m6_current_slow and a phase-margin row at slow and full scale, five samples each
     - Open. The reference is unchanged here, and m6_current_slow still runs on the nominal sample
       (4.57 uA). The matching and the sampled rows come with the class-AB stage, whose quiescent
       budget takes 3 sigma of the reference.
   * - 19
     - The loop bench loads `out` with 1 pF alone, the ac bench runs in the dark only, the cal bench
       starts with the supply up, and the start-up bench loads the reference with a stand-in diode.
     - medium
     - The loop bench carries the latch's input network, S_in and the top's wire loads. The ac
       benches run in the dark and at full scale. The cal bench powers up from a supply ramp, and
       the start-up bench loads ibp and ibz with the core.
     - loop and ac at every corner and crossing with the loads; cal and mode_change from a 4 us ramp
     - Covered. The margin at slow and 20 uA fell from 65.7 to 63.6 deg, and at typ to 67.3 deg. At
       20 uA the peaking at slow rose from 0 to 0.42 dB. At the eight crossings of doc/crossings.md
       (schematic core, by hand) the loop kept 67.7 deg or more. The full-scale ac bench found the
       200 uA range peaking by 2.44 dB at slow, which a switched Miller capacitor on M6b's gate
       brought to 0.05 dB (doc/failures.md). The cal benches ramp the supply in 4 us, with the
       reference and `range` following, and the start-up bench drives the core's own diodes with the
       gates of the tail, sink, DAC and boost on them (0.99 to 1.13 us at typ and slow).
   * - 20
     - A range change restarts the search, so a change made under light calibrates on it (+1.04 mV
       once 100 uA goes, at slow).
     - medium
     - The logic keeps the code on a range change after done. A change that reaches the synchroniser
       before done restarts the search, so the code is found in the range the channel is left in.
     - logic bench and Icarus reset test; range_hold with five samples at every corner; mode_change
       each way at typ under light; make range-change
     - Covered. The logic bench runs 39 cases with 0 failures, among them changes on the last edges
       before done, after done and as one- and two-cycle pulses. The held code leaves -0.67 to +0.28
       mV over the four corners (offset_range_held), and the transients under light leave -0.20 mV
       after 4 cycles up and -0.23 mV after 2 cycles down (doc/range_change.md).
   * - 21
     - The reduced extraction merged a matched device's fingers as m copies, which share one
       finger's width offset. Over 16 seeds at slow the drift reached 0.561 mV against 0.364 mV on the
       schematic.
     - medium
     - Matched devices keep their fingers as Magic writes them. Only dummies, and roles that a caller
       names, are merged.
     - dac and drift at slow, 16 seeds, on Magic's and the reduced netlist
     - Covered. With the dropped dummies moved to the end of Magic's netlist, every sample of the
       reduced netlist matched it to 0.0005 mV of drift. Over the 16 seeds the drift reached 0.376 mV
       (sigma 0.085) on the reduced netlist, 0.278 mV on Magic's, whose dummies shift the random
       draws, and 0.364 mV on the schematic (doc/extraction.md). The cal runs doubled on the
       separate fingers, and the bench's clock moved to a digital oscillator to keep CI within its
       time (doc/timing.md).
   * - 22
     - A class-AB quiescent budget of 10 uA cannot hold M6 at 4 uA at slow after the reference's
       and the loop's mismatch.
     - high
     - Output stage 11 to 14 uA typical from the chosen law at slow after 3 sigma, loop devices sized
       for 3 mV at 3 sigma, total 22 uA or less, reference area about five times.
     - m6_current_slow and a margin row at slow and 20 uA with five samples; supply at typ
     - Open. It applies to the class-AB stage, which is not built yet.
   * - 23
     - A five-sample mode-change bench, the skew corner, sampled rows, class-AB points and the drawn
       blocks would take CI to 33 to 40 minutes.
     - high
     - A short DC bench holds the code with samples, one transient each way holds the rows, the
       five-sample form is a make target, the cal ramp is 10 us or less, non-matched fingers merge.
     - clean-clone CI time after each change
     - Covered for this change. range_hold carries the samples, mode_change runs twice at typ, and
       make range-change is outside CI. The cal ramp is 4 us. The digital clock brought a cal run
       from about 6.5 minutes to 66 to 90 s on the separate fingers. The clean-clone CI time is in
       doc/timing.md.
   * - 24
     - In the 200 uA range a floating class-AB control starves, and the sink path's pole falls to 35
       to 370 kHz.
     - high (for that option)
     - The range keeps its switched boost with M6b sized as M6 times the boost over the quiescent
       current, or switches the control current up with the range.
     - loop_range and ac_range at every corner after the change
     - Open. It applies to the class-AB stage. loop_range and ac_range already run at 0 and 200 uA
       at the four corners.
   * - 25
     - A floating control needs its own source into trimb, and their difference moves the offset by
       0.042 mV/nA. The skew fix on the class-A stage would put about 700 um2 of M6 gate on trimb.
     - medium
     - The control draws no DC from trimb, or both ends of its current come from one device. The skew
       fix is made on the class-AB stage.
     - drift rows at every corner, skew included, after the change
     - Open. It applies to the class-AB stage. No headroom fix was made on the class-A stage.
   * - 26
     - The drawn blocks' first rows could not show their layout: a latch offset below about 125 mV
       passes the trimmed offset, S_in adds about 1 % to the noise, and a capacitance-only extraction
       leaves the DC transimpedance unchanged.
     - medium
     - Each block's locked row is a figure that its layout moves, and the channel holds a project row
       on the drawn latch's own offset and compares the extracted loads with the estimates.
     - each block's configuration, the latch offset row, a table of extracted against estimated loads
     - Open. The locked rows of the bias, calsw, latch, range and top are copied and stand in
       signoff/pending until each block is drawn.
   * - 27
     - Found while mending the plots, not by the review: the noise benches swept 20 points a decade,
       which has no point between 141 and 158 kHz, so every noise row left out the top of its 1 to
       150 kHz band and read about 3 % low.
     - high
     - The noise bench and the model bench's total sweep 1 to 150 kHz in 100 Hz steps.
     - noise and noise_range at the four corners on the extracted core (make check at 4f55798)
     - Fixed in the benches. noise at skew is 1.11 nA (limit 1.5). noise_range at skew is 15.26 nA
       against 15 nA and stands in signoff/pending with one recorded attempt (doc/failures.md).
   * - 28
     - done rose, then a range change taken at edge 386 or 387 restarted the search.
     - medium
     - done waits while the range flops differ, and cannot fall before reset.
     - make logic, RTL on the Verilog-A model, at fa9a62c
     - Fixed.
