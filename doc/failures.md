# Design failures

Each entry gives the symptom, the cause and the fix, in the order they were met. The figures come from trial runs of the schematic outside CI, made while each block was designed.

## Reference

- **Mirror ratio off by 4 %.** A 4 um PMOS output gave 4.3 % less than twice a 2 um diode. The kit's PMOS current depends on width beyond W/L. Every mirror device in the reference is now built from 2 um fingers.
- **Flat output from one NMOS copy ran high.** An NMOS copy of m1 sinking from the Vgs/R node gave 7.5 % too much current at typical and 18 % at fast, because its drain followed vdd and m1's did not. ibz is now the sum of two PMOS drains, one PTAT unit and one Vgs/R copy.
- **Supply dependence of 7 %.** ibp moved 6.7 % and ibz 3.4 % from 1.08 to 1.32 V. The lv NMOS in weak inversion changes about 6 % per 0.1 V of Vds even at L = 4 to 8 um. A cascode on m2, matched by a diode level shift on m1, fixed it, and 1.08 V at -20 C still has the headroom.
- **Start-up injector partly on at -20 C.** The sense node sat at 0.21 V and 14 nA flowed into pg, because the sense device had not been rescaled when m1 changed. The sense device is now an exact copy of m1.
- **Start-up overshoot of 2.4 times.** A strong injector (0.3/2 um) overshot at slow and leaked enough at fast and 85 C to move ibz by 0.8 %. It is now 0.15/10 um.

## OTA and trim DAC

- **A 30:1 sink mirror gave 95 uA.** A 7 um wide diode and a 210 um single-finger sink carried 95 uA in place of 30 uA. In this kit a wide single finger carries far more current per square (NMOS at L = 6 um and 0.24 V: 0.65 to 0.7 uA per square for 0.5 to 2 um fingers, 2.55 uA at 70 um). Every matched device now uses the same finger width, ratios are set by the finger count, and the gm/ID sweep is taken on one 1 um finger.
- **DAC scale drifted with temperature.** Units taken from a diode of another width or length drifted by 4 to 12 % from -20 to 85 C, through the width- and length-dependent threshold. Each unit is now a series stack of six of the ibz diode's own 0.5 x 8 um cells.
- **Phase margin of 53 degrees at fast MOS with high-sheet rppd.** M6 kept 2.2 uA at 20 uA of photocurrent, because ibz falls to 0.79 uA at that crossing (well below the 0.93 that 1/R alone predicts) and the sink to 22 uA. The sink was raised to 690 cells (31.4 uA typical), sized with the 0.79 factor.
- **Phase margin of 60 degrees at 20 uA with M6 at L = 4 um.** 102 fingers put about 2 pF on the first-stage output, which made a pole with Rz. M6 went to L = 2 um.
- **Phase margin of 59.95 degrees on the fast corner with the high rppd sheet.** The crossing run through signoff has bcs capacitors, so its Miller capacitor is 10 % smaller than in the ffwcs trial run. Rz was raised from 1/gm6 to 1.5/gm6 at the lowest M6 current, which moves the zero into the left half-plane. The margin at that crossing went to 64.5 degrees. A first try of the sizing, which let the load grow to L = 8 um, lost the margin again to the mirror pole, so the margin equation now holds the mirror's pole-zero pair.
- **Untrimmed offset of -1 mV without mismatch.** All five typical seeds gave a negative raw offset and codes 29 to 31, because M6 was balanced at 21 uA while the weak-inversion sink carries 36.5 uA at out = 0.75 V. M6 is now balanced at the dark sink current (93 fingers) and the mid-scale offset of the DAC bench went from -1.04 to +0.05 mV.
- **Offset drifted by 0.94 mV over temperature.** With the code held and no mismatch, the offset at code 32 went from -0.53 mV at -20 C to +0.41 mV at 85 C. The drain voltages of the pair followed Vsg6 - Vsg3, which moved by 27 mV, because the sink carried the flat current while the load carried the PTAT tail (I6/I3 fell from 33.7 to 24.5). A trial copy with M6 at the load's L = 4 um drifted just as much (0.95 mV), and one with the sink mirrored from ibp drifted by 0.14 mV. The sink now mirrors ibp with the tail's 1 x 8 um finger (140 fingers, 35 uA typical, sized for the slow corner), and the drift at code 32 is 0.06 mV. These are operating points of the core in the follower at tt and 1.2 V, run outside CI.
- **The sink cannot meet a 3 % Early budget.** Its current rises 20 % from 0.19 to 0.75 V even at L = 16 um. The ibz diode sits near 0.2 V, so the sink keeps its full ratio at 0.19 V, and the rise only costs supply current in the dark (42 uA at typical).
- **gm/ID sweep hung.** With abstol=1e-16 the sweep deck never finished. It uses reltol=1e-5 alone and runs in 0.3 s.

## Switches, latch and logic

- **Latch always gave cmp = 1.** Kick-back from the pair dipped inm by 190 mV through its 1 kOhm source but inp by only 50 mV on its 1 pF, and the unequal source impedances made over 30 mV of offset. Each gate now sits on its own 1 pF cmim behind 50 kOhm of rppd.
- **Latch offset sigma of 4.9 mV.** A strong tail put the pair in strong inversion with a pre-gain of about 2, so the regeneration devices dominated. A weak tail (0.3/4 um) and a 20/0.5 um pair keep the pair in weak inversion, and sigma fell to 1.9 mV over 40 seeds.
- **Latch offset bench showed 3 mV of systematic offset at slow.** The operating point left the SR latch undefined. The bench sets its state with .ic, and the offset is 0.1 mV.
- **Timestep too small at the strobe buffer.** Gear with reltol=1e-4 was not enough, and a maximum step of 20 ns fixed it in the latch bench.
- **vlnggen names its library .so for .sv sources.** It takes the name from a .v argument only, so the build script renames the library.
- **done rose and fell again about a range change.** A change between the 385th and 386th edges, or between the 386th and 387th, let done rise at the 387th edge on the old range's code and fall one or two cycles later, when the restart landed. The sequencer set done without regard to a change still in the synchroniser, and the restart was allowed until the change had passed both stages (`done_late`). The logic bench had built the pulse into its expected timing and never checked that done stays high. done now waits while the two range flops differ, and no restart lands once done is high, so a change taken by the first flop at edge 386 restarts the search (done at edge 773) and one taken at edge 387 is held. Before the mend the new bench gave 6 logic and 10 reset failures (`python3 benches/logic/logic_bench.py` at 4d57713), and after it none (`make logic` at fa9a62c). Both runs are of the RTL around the Verilog-A channel model.

## Benches

- **Cal bench took 10 minutes at typical.** ngspice lowers trtol to 1 once XSPICE devices are present. With xtrtol=7 the run takes about 4 minutes and the follow-phase output is unchanged to seven digits.
- **ibias_ua vanished after the DC sweep.** A vector made after the operating point belongs to that plot, and the sweep makes a new one. The decks keep the value in a variable.
- **signoff refused the core.** A listed cell must hold the subcircuits that it uses, so cells/core.spice includes ota.spice and trimdac.spice, and the decks include core.spice alone.
- **The dac bench needed gmin stepping at every code.** Each point of a DC sweep over the 64 codes fell back to dynamic gmin stepping, so a run took 45 s to 10 minutes, and one slow sample converged only through ngspice's transient operating point. A first transient version with slow code ramps stopped with a timestep too small, which ngspice laid at the reference's d1 node. The reference was not the cause: its local loop has 57 to 64 degrees of margin, and the failure stayed with ideal bias sources. Both symptoms went away when the DAC's complement inverters were replaced by ideal ones in a trial copy, so they come from the inverters sitting mid-rail. The bench now counts the code up in time with 2 ns edges, as the logic drives it. It gives the DC sweep's figures to four digits (step error 0.2326 LSB at slow, seed 2) in 36 s a run.
- **Loop and noise benches lost their device probes on the extracted core.** Magic names the drawn devices X0, X1 and so on, so `@n.xcore.xota.xm6...` no longer existed and the noise shares found no device of the pair. The shares and the M6 and sink currents now find their devices by connection (benches/core_roles.py): the pair by its gates on inn and inp, M6 by its gate on trimb and drain on out, and Rf as the rppd chain from pd to out, which the layout folds into two strips. The currents moved to the stage command bench, which writes its own operating-point deck from the netlist that signoff hands it.

- **Cal runs doubled with separate fingers.** Keeping every matched finger of the core took a cal run at slow from about 3 to 6.5 minutes, which would have put the sign-off past 30 minutes. ngspice spent most of it on the 800 clock edges, which the analog pulse and its kit buffer made the solver resolve although the clock reaches the logic alone: the first 60 us took 23.2 s with the analog clock and 3.7 s with a digital oscillator (d_osc) into d_cosim. The cal and mode-change benches now clock the logic digitally, with the rising edges at the same times, and two runs at slow took 84 s together.
- **Cycles to done read 386 on one run.** The bench rounded the time from reset release to done to whole microseconds. The rising edges fall half a period after the release, so the time is 386.5 us plus the delays of the bridges and the reset buffer, and a slower reset buffer tipped it below. The count is now the ceiling of that time, which is the number of rising edges.
- **Cal runs stopped with a timestep too small at vref.** With the supply ramp in the bench, about one run in ten stopped, during the ramp near 2.9 us or at the first strobe near 69.5 us (three of 30 runs at 200 ns and at 100 ns of maximum step). The reference then sat at 0.75 V from the start while the supply ramped, and `range` stood at its level with the supply at zero. The reference and `range` now come up with the supply, as a supply that makes them would bring them, but with that alone one run of 30 still stopped. The step is held to 100 ns, and the cal bench runs at reltol 1e-4, abstol 1e-13 and vntol 1e-7. Each stopped deck ran through with the tighter tolerances, and 30 cal runs and both mode-change runs passed afterwards (signoff sim at typ, slow and fast, five samples each, 2026-12-25). The cause in the circuit was not found.
- **The loop bench read the margin 2 degrees high.** It loaded `out` with 1 pF alone, while the top also hangs the latch's 50 kOhm and 1 pF input network, S_in and the wire loads on the loop. With them (benches/loop_circuit.inc now holds the latch, the calibration switches in their follow state and the wire loads of cells/manpd.spice) the margin at slow and 20 uA fell from 65.7 to 63.6 degrees, and at typ from 69.0 to 67.4 degrees (signoff sim at each corner on the extracted core, 2026-12-25). Every corner and crossing still holds 60 degrees.
- **The ac bench saw only the dark loop.** At 20 uA the second stage runs at its lowest current, and the peaking at slow rose from 0 to 0.41 dB there. The ac benches now take the response in the dark and at full scale and hold the worse of each figure.
- **Held change counted as moving done.** With the mended logic, four logic-bench cases with a change after the 386th edge reported two outputs moved after a held change. The bench read the lines from the change itself, and done and cal rise at the edge that takes it, when the search ends. The lines are now read from one cycle after the change. A restart moves them two edges later, so it is still seen.

## 200 uA range

- **The range block moved the 25 kOhm offset by 0.54 mV at 85 C.** With `range` low, the fast corner's dark output sat 0.54 mV below the same circuit without the block, and typical and slow did not move. The transmission gate that joins M6b's gate to the first-stage output (8 and 4 um at L = 0.13 um) leaked from M6b's gate, pulled to vdd, into that high-impedance node, where 12 nA is 0.5 mV at the input. At L = 0.5 um (4 and 2 um) the shift fell to 0.14 mV. These are operating points of the schematic core outside CI.
- **M6 carried more current in the range than in the 25 kOhm range.** With 750 M6b fingers against a boost that came out at 342 uA (the sink's Early rise in the dark), M6 took 45 uA against 38.9 uA, so Vsg6 and the offset moved between the ranges. M6b then got 890 fingers, as many times M6's as the boost was times the sink at typical, and M6 took 38.8 uA in both. After the boost chain changed (below), M6b has 873 fingers, the ratio at the slow corner.
- **The offset in the 200 uA range drifted by 0.5 mV at slow.** With the code held, the offset moved by +0.52 mV from -20 to 85 C at the nominal sample (+0.54 mV for seed 30001), against +0.24 mV in the 25 kOhm range. The boost fell 1.4 % against the main sink over temperature, and M6 with it against the tail. We tried the boost's mirror chain four other ways (operating points of the schematic core at ss and 1.08 V, outside CI): NMOS at L = 8 um +0.65 mV, PMOS and NMOS at L = 8 um +0.88 mV, every device at the main sink's 0.25 uA finger with 1000 sink fingers of 1 x 8 um -0.04 mV, and that chain at four times its current +0.54 mV. The density-matched chain holds the drift, but its 8000 um2 of sink gate slows the boost's gate node, which gave 1.10 dB of peaking at fast (1.18 dB at four times the current, 1.49 dB with 200 pF more on the node), and its sink leaks 2.7 uA at 85 C in the 25 kOhm range. These runs held M6b at 890 fingers whatever the chain gave, which is likely why the long chains did worse.
- **The boost's ratio to the main sink moved between corners.** A later look at each mirror stage (drift_range's deck on the extracted core at a fixed code) found that the offset in the range follows M6's share of the second-stage current, 0.018 mV per % of boost-to-sink ratio error at -20 C and 0.059 mV per % at 85 C at slow, so a fixed ratio error at slow turns into drift. The ratio against M6b's 890/101 was -4.1 and -5.5 % at slow (-20 and 85 C), +1.4 and -1.5 % at typ and +5.9 and +1.5 % at fast. Most of that spread came from MB1, whose drain sat at vdd less a PMOS Vsg (0.50 to 0.81 V over the corners) while the ibp diode sits at 0.28 to 0.34 V, and 1 to 2 % came from the enable switch in MB1's source. MB1 now has a cascode with its gate on vref, the enable is a PMOS in the common source of the PMOS mirror, that mirror is 4 um long, MB5 has 305 fingers so the boost stays near 340 uA, and M6b has 873 fingers, the ratio at slow. The spread fell to -1.2 to +4.3 %, and the drift at slow to +0.24 mV at the nominal sample. The density-matched chain of the entry above, rerun on the same deck, gave +0.49 mV and 0.70 dB, not the -0.04 mV of the schematic operating points.
- **The cal bench stopped at slow.** With the first cut of the block in the top and `range` low, the cal bench at slow, sample 4, stopped with a timestep too small at 133.5 us, during the third trial, and the other 14 runs passed. The cause was not found. The stop did not come back in the 30 cal runs of the sign-off run at commit 3e049ab, whose netlist differs (the merged extraction draws other mismatch samples, and the boost chain changed).
- **The planted model fault lost its figure.** With the block in the top, the model bench on the copy with inn and pd swapped printed no open-loop swing at slow, so the fault gave an error there and no row went from pass to fail. In that wiring the OTA input sits on pd alone, and with S_in open in the swing step nothing holds it, so the operating point has no solution. The swing step now holds pd near vref through 10 MOhm, which moves no figure of the real wiring (model_agreement 0.0032 % at typ before and after) and gives the faulted copy a failing figure (113.6 % at slow).
- **CI time.** The range rows without the cal runs in the range took the clean-clone CI to 30 min 7 s. Magic writes every finger and every dummy of the drawn core as a device of its own (945 MOS devices against 407 in the schematic), and the PSP evaluation of those devices took 85 % of a cal run. The benches now take the extraction with parallel fingers merged into one device with m set to their count and the 212 dummies whose four terminals share one net dropped (layout/reduce_extracted.py, 422 devices). The transimpedance bandwidth at typ is 1464.17 kHz with either netlist, and a cal run at slow fell from about 6 minutes to under 3 with eight runs sharing the machine.
- **Merged fingers widened the mismatch spread.** The kit draws the width and length offsets once per instance and does not scale them by m, so the merged extraction gave each matched device one finger's width error on all its fingers. Over 16 seeds at slow the drift reached 0.561 mV with a sigma of 0.131 mV, against 0.278 mV and 0.058 mV on Magic's netlist. The reducer now keeps every matched finger separate and drops only the shorted dummies (doc/extraction.md), which doubles the run time of a cal run (doc/timing.md).
- **A faster cal bench made the latch decide wrongly.** With the clock as a smooth square wave (tanh of a sine) and chgtol at 0.1 pC, a cal run at typ took 94 s against 370 s and gave the same code and offsets. At slow, sample 2, the search then ended on code 36 and -2.67 mV: at the fourth strobe `out` was 366 mV below `vref` and the latch still returned 1. chgtol had taken the latch's femtofarad nodes out of the step control, and gear with a step far above the regeneration time constant can settle an unstable node on the wrong side. With the default chgtol the same run gave code 32. The bench keeps its 2 ns clock edges and the default chgtol.

- **The 200 uA range peaked by 2.4 dB at full scale.** Once the ac_range bench also ran at 200 uA, the response at slow rose 2.44 dB above its low-frequency value near 4.7 MHz, and the cold crossings gave 1.47 to 2.26 dB (ff and ss MOS at -20 C). The loop itself kept 86 degrees of margin at its crossover, but past it the output stage turned inductive. M6b's gate is far larger than Cc and reaches the first stage only through Rz and the long gate switch, so the Miller capacitor no longer holds M6b's gate to `out` and the output resonates with its load. We tried three changes at slow on the extracted core (signoff sim ac_range, 2026-12-25). The gate switch four times wider gave 1.64 dB, and an RC snubber of 3 kOhm and 5 pF on `out` gave 1.38 dB. A capacitor from `out` to M6b's gate gave 0.03 dB, but fixed to the gate it loaded `out` in the 25 kOhm range and took that range's margin to 60.1 degrees. The capacitor (2 pF of cmim) is now switched to M6b's gate with the range and parked on `out` otherwise. The range's peaking is 0 to 0.05 dB at every corner and cold crossing, its bandwidth at slow went from 877 to 564 kHz, and the 25 kOhm range's figures did not move (63.57 against 63.60 degrees at slow). The range's noise rose with it, to 14.5 nA at skew against the 15 nA row (13.7 nA before), so that row now has the least margin of the range.

- **The noise benches stopped at 141 kHz.** The noise rows are taken over 1 to 150 kHz, but `noise ... dec 20 1k 150k` has no point between 141.25 and 158.5 kHz, and ngspice integrates up to its last point, so every noise figure left out the top 6 % of the band. The integrated curve of the mended noise plot showed it: at typ the density integrated to 150 kHz gives 0.925 nA against the bench's 0.901 nA. The noise bench and the model bench's total now sweep 1 to 150 kHz in 100 Hz steps (the model's fit still takes the decade sweep). The 25 kOhm figure at skew moved from 1.08 to 1.11 nA (limit 1.5), and the 200 uA range at skew from 14.52 to 15.26 nA, over the specification's 15 nA (`signoff sim signoff/manpd.toml noise_range noise --corner skew` on the extracted core, 2026-12-26). The row stands in signoff/pending.
- **The range's noise is the reference's, carried by the boost.** In that skew run the bias cell's devices give about 37 % of the output noise power (xbias.xmp2 alone 25 %), the input pair 16 % and the load 24 %. The boost mirrors ibp 85 times onto out, so the reference's noise current reaches the output node, where the loop suppresses it less and less as the first stage's gain falls with frequency. First attempt: a 1 MOhm rhigh strip between MB4's diode and MB5's gate, with MB5's own gate capacitance, gave 10.57 nA at skew and 8.58 nA at typ (noise_range, extracted core), and kept the range's phase margin (85.6 deg at slow, full scale), but the ac_range bench's dark operating point at skew then had no solution (gmin and source stepping and the transient op all failed at vref, as they did before `rshunt`, and rshunt at 1e11 did not help). The circuit is left as it was; the next redesign of the second stage takes the boost with it.

## Model

- **The model's first stage wound up before the first clock edge.** In the logic bench the operating point has follow and short low, so the model's input hung on its 1 TOhm off switches, and ngspice's gmin of 1 pS pulled it to a third of pd plus vref. The unclamped first stage sat at about 150 V, the first follow phase could not unwind it, and 14 of 26 searches ended on code 32. The first stage is now clamped at +-2 V, as the real stage is bounded by its rails.
- **The model's DC transfer lost 0.3 % of gain against the transistors.** Fitted with the small-signal voltage gain from the broken loop (1554 in the dark, 687 at 20 uA), the model gave 25.04 kOhm against 24.98 kOhm. The broken loop carries no current in Rf at low frequency, while the closed loop forces the photocurrent into `out`, and M6's gate must move to take it. The model refers that shift to the input as a function of the output current, fitted from the DC sweep of the closed loop, and the DC error fell to 0.003 % of full scale at typical.
- **The loop fit was degenerate above the crossing.** With the capacitance at pd free, the second pole ran off to infinity and the capacitance took its place, and past the crossing the broken loop shows feedforward around the OTA that the model leaves out. The fit now holds the photodiode's 2 pF, stops where the loop gain falls below 0.2, and takes the input capacitance from the closed-loop response.
- **The planted logic fault took eight minutes.** With the SAR fault in the copy, the logic bench ran 476 s against 4 s, because some cases with `out` on a rail took 13 million Newton iterations. The model's range form had written the first stage as dV/dt/(2 pi gbw_now), where gbw_now depends on V(range), and the same for the second pole. A model with the range's gbw held constant ran the case in 0.2 s. The stages now keep a constant factor on the ddt term and scale the static terms and the noise by gbw_now/gbw instead, which is the same equation; the model bench gives the same figures to every printed digit.
