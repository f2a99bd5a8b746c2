Design review
=============

The plan of manpd was reviewed before any circuit was drawn. Each finding below was worked by hand
on a concrete case, and the plan was changed before the circuits were written. A second read of the
plan added case R2-1. The table keeps the failing case, its severity, the fix, the test or run that
covers it and its status in the first cut, where every block is a schematic.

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
     - STATUS_1
   * - 2
     - The sign chain from latch to SAR bit was open. One stray inversion on cmp drives the search to
       code 0 or 63, and one on follow or short leaves the OTA open loop after done.
     - high
     - Sign table in the plan. Every logic line crosses one kit buffer, so it keeps its sense.
     - cal at typical with five seeds of both signs of raw offset, final codes on both sides of 32;
       dac bench moves out down as the code rises
     - STATUS_2
   * - 3
     - With Rf wired to inn, the short phase closes out, Rf, inn, S_sh and vref into a loop with a gain
       of 5 to 6, so a 5 mV latch offset becomes about 1 mV of trim error.
     - high
     - Rf runs from out to pd, and S_in joins pd to inn, so S_sh carries no current in the short phase.
     - cal prints i_ssh_na (current in S_sh in the first short phase) and strobe_gain (out - vref at the
       first strobe over the follow-phase residual)
     - STATUS_3
   * - 4
     - DAC mismatch was missing from the offset budget. Searches often end on the 31/32 carry, where an
       8 nA unit of 4 um2 gives about 1.2 LSB of step error at 3 sigma.
     - medium
     - Units of about 25 um2 (sigma below 2 %), and the budget holds (0.5 + DNL) LSB.
     - dac bench steps all 64 codes and prints step_error_lsb, five samples at every corner (project row
       dac_step_error)
     - STATUS_4
   * - 5
     - Benches that start from an operating point can find the beta multiplier at zero current and then
       judge a dead channel.
     - medium
     - The start-up branch injects in DC as well as in transients. Every operating-point deck prints
       ibias_ua and prints no figure when the reference is dead.
     - startup bench sweeps vdd up and down in DC at every corner; each operating-point deck run once
       with a nodeset at the zero state
     - STATUS_5
   * - 6
     - Calibrated cold and run hot, a trim that scales with absolute temperature leaves about 0.8 mV on a
       2 sigma part.
     - medium
     - DAC units take the flat current, so the trim is set by I R and holds over temperature.
     - run at corners and crossings: cal at -20 C, the code held, follower at 27 and 85 C
     - STATUS_6
   * - 7
     - A photocurrent present during calibration shifts the trim by Iph Rf / (1 + G), 0.1 to 0.17 mV
       per uA.
     - medium
     - None in the circuit. Calibration runs with the laser off, and the datasheet states the largest
       photocurrent for which the offset row holds.
     - run at corners and crossings: cal at slow with 1 uA present
     - STATUS_7
   * - 8
     - The pair alone was budgeted for white noise. The PMOS load and the DAC shot noise add about 24 and
       16 nV/rtHz, so the white input noise at fast is about 0.87 nA.
     - medium
     - Budget en of about 47 nV/rtHz, pair WL of 30 um2 or more and load gm/ID of 8 to 10 for flicker.
     - noise bench, mid code, printing the pair, load and DAC shares
     - STATUS_8
   * - 9
     - The CPU table left out planted faults, the core's own configuration and the builds, and the cal
       run time was a guess.
     - medium
     - CPU table completed, and the first whole-circuit cal run at slow is timed.
     - timing of the cal bench at slow, recorded in doc/timing.md
     - STATUS_9
   * - 10
     - The slew rate was claimed as 0.5 V/us, but the tail at slow gives 0.35 V/us.
     - low
     - Budget line set to 0.3 V/us or more at slow, against 0.24 V/us for a full-scale 150 kHz sine.
     - run at corners: step response at slow
     - STATUS_10
   * - 11
     - With high-sheet passives at 85 C and 1.08 V, full scale puts out at 0.194 V, below the 0.20 V floor
       of the plan.
     - medium
     - Output range 0.19 to 0.75 V, with the sink still saturated at 0.19 V.
     - run at crossings: dc at high-sheet rppd, 85 C and 1.08 V
     - STATUS_11
   * - R2-1
     - The flat current is PTAT plus Vgs/R. At fast MOS Vgs falls, so with high-sheet rppd the sink is
       lowest (about 23.7 uA against 25.6 uA), M6 keeps about 2.3 uA at 20 uA and the phase margin is
       lost. The locked corners pair ff with low-sheet rppd and never show it.
     - high
     - Sink budgeted at fast MOS with high-sheet rppd, its ratio raised so that M6 keeps 4 uA there.
     - project rows phase_margin_ffwcs and m6_current_ffwcs: loop bench at the fast corner with 1.08 V
       and the high rppd sheet, iph = 20 uA
     - STATUS_R2
