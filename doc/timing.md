# Run times

We time the longest runs so that the sign-off job stays within its budget of 30 minutes on
8 cores. All runs use one ngspice thread.

## Calibration bench

The cal bench simulates the whole channel on transistors (about 520 MOS devices with the kit buffers, 384 of them in
the DAC units) for 408 us, with the logic in d_cosim.

| Run | Corner | Time |
|---|---|---|
| cal deck run directly in ngspice, kit mismatch models | typ, seed 1 | 4 min 9 s |
| cal deck run directly in ngspice, kit mismatch models | slow, seed 1 | 3 min 44 s |
| `signoff sim signoff/manpd.toml cal --corner slow --samples 2 -j 2` | slow, seeds 1 and 2 | 3 min 38 s for both, wall clock |
| cal deck of the sign-off run, extracted core, run directly in ngspice | typ, sample 1 | 7 min 25 s |

The extracted core adds 2.7 pF of wiring capacitance in 868 capacitors, and the cal
run on it took 7 min 25 s on one thread (2026-12-25), against 4 min 9 s on the schematic. That run
shared the machine with five other ngspice runs, so it is an upper figure. It stays within the
8 minutes that the CPU budget allows a cal run.

signoff refuses `--samples 1` (it takes 0, or 2 or more), so the timed sign-off run at slow used
two samples on two cores. The single-sample figures come from the same deck run directly in
ngspice with the kit's mismatch models and seed 1.

ngspice lowers trtol to 1 as soon as XSPICE devices are in the circuit. At that setting the first
40 us took 47 s. With `xtrtol=7` they took 23 s, and the follow-phase output agreed to seven
digits, so the bench sets it.

## Whole sign-off run

`.ci/run` on a clean clone with an empty HOME took 20 min 28 s on 8 cores in its first run
(2026-12-25). The tail was one dac run (fast, sample 5) of about 10 minutes, whose DC sweep over
the codes fell back to gmin stepping at every point. The dac bench now steps the codes in a
transient, and its 18 runs take about 36 s each. The next clean-clone run took 7 min 7 s, of
which the sign-off spent 6 min 44 s on the benches, most of it on the 15 cal runs of about
4 minutes each.

After the core was drawn, every channel bench simulates its extracted netlist, and the sign-off
gained the drift, stage and reference loop benches, the core's own configuration (DRC, LVS,
extraction and core_ac in about 40 s) and two planted faults (9 s and 16 s). The clean-clone
`.ci/run` of 2026-12-25 took 22 min 34 s on 8 cores, of which the channel's benches took 21 min,
most of it in the 15 cal runs on the extracted core.

The model, logic and flow benches added about 8 CPU-minutes to the channel's benches: the model
bench takes about 1 min 50 s a corner on one thread (64 s of it in the channel deck's ten
operating points, each of which falls back to gmin stepping), the logic bench 4 s, and the flow
about 70 s on two threads. The planted faults went from two to four and now take 3 min: the model
fault reruns the model bench at three corners, and the logic fault rebuilds the Verilator library
first. The clean-clone `.ci/run` of 2026-12-25 on commit 0f0aa8f took 23 min 18 s on 8 cores
(sign-off of the channel 19 min of benches and 3 min of faults, the core about 1 min), against the
30 minutes allowed.

`make model CORNER=typ` took 5 min 45 s on 8 cores, most of it in the ten dac bench samples.

## 200 uA range and the merged extraction

The range brought fifteen more cal runs, a mode-change run of 796 us at each corner, and the
range's dc, ac, loop, noise, stage, dac, drift and supply benches. On Magic's netlist of the core
that would have taken the sign-off past its 30 minutes. ngspice's own accounting of a cal run
(`rusage all`, first 40 us at typ) put 31.6 of 37 s into loading the device matrix, that is into
evaluating the PSP transistors, against 2.2 s for factoring and solving. Magic writes every finger
and every dummy of the core as a device, 945 MOS devices against 407 in the schematic.

layout/reduce_extracted.py, run by `make all`, merges fingers that share all four nets into one
device with m set to their count and drops the 212 dummies whose four terminals share one net. The
channel's cal deck then holds 480 MOS devices instead of 1003. The transimpedance bandwidth at typ
is 1464.17 kHz on both netlists, and a cal run at slow took 160 to 190 s with eight runs sharing
the machine, against about 6 minutes before.

Two faster cal benches were tried and dropped. A 2 ns pulse clock with chgtol raised to 0.1 pC
took 240 s against 370 s, and a smooth clock (tanh of a sine) with the same chgtol 94 s. With the
raised chgtol the latch's nodes leave the step control, and one sample at slow ended on the wrong
code (doc/failures.md).

`signoff run signoff/manpd.toml -j 8` with the range took 20 min 36 s (116 CPU-minutes) on commit
3e049ab.

The clean-clone `.ci/run` with an empty HOME on commit 1511e94 (2026-12-25) took 18 min 31 s on
8 cores and passed: the channel's 38 rows in 964 s, its four planted faults in 93 s, and the core's
configuration. The SAR fault's logic bench had taken 476 s in the run before, because the model's
range form slowed its cases with `out` on a rail (doc/failures.md), and takes 4 s since.
`make model CORNER=typ` took 1 min 52 s in the same clone afterwards.

## Separate fingers in the reduced extraction

The reducer now keeps every finger of the core's matched devices as Magic writes it and drops
only the shorted dummies (doc/extraction.md). It takes Magic's 945 MOS devices in and writes 732,
against 422 with merged fingers. The cal deck then holds 851 MOS devices, 732 of them in the
core, against 541 with merged fingers and 1064 with Magic's netlist.

`signoff sim signoff/manpd.toml cal --corner slow --samples 2 --seed 1 -j 2 --out build/cal_time`
at commit 6065d95 (2026-12-25) took 6 min 39 s of wall time for seeds 10001 and 10002. Measured
from each run's deck to its log, the runs took 387 s and 397 s. A short stage bench ran beside
them for 11 s, and two other workers shared the machine. Both parts ended on code 30 to 34 with
-0.45 and +0.11 mV after trim and done at cycle 387.

That is about twice the 160 to 190 s of a cal run on the merged netlist, and within the 8 minutes
that the CPU budget allows a cal run. The 30 cal runs of the sign-off (15 in each range) would
take about 108 CPU-minutes more than before, which would bring the clean-clone `.ci/run` of
18 min 31 s to about 32 minutes on 8 cores, past its 30, before the other benches on the core
are counted. This is an estimate, and the sign-off was not run on the new netlist.

## Range change with the code held

The mode-change bench now runs 460 us once each way at typ, 5.2 CPU-minutes for both, against a run
of 796 us at each of three corners before. The new range_hold bench takes 1.0 to 1.8 CPU-minutes a
corner for five samples, 5.8 at its four corners (`signoff sim` on 2026-12-25 at commit 8e8b971).
`make range-change SEED=1` took 17.5 minutes on two cores and 32 CPU-minutes, with `make all` and
the two nominal runs (doc/range_change.md).

## Digital clock in the cal benches

With the separate fingers, ngspice spent most of a cal run on the clock. The analog pulse and its
kit buffer put 800 edges into the transient that the solver had to resolve, although the clock
reaches the logic alone. The first 60 us of a cal run at typ took 23.2 s with that clock and 3.7 s
with a digital oscillator (d_osc) feeding d_cosim, and the first short phase began within 3 ns of
the same time. The cal and mode-change benches now clock the logic that way. They also hold the
step to 100 ns and run at tighter tolerances (doc/failures.md), which costs about a fifth of the
gain.

With eight runs sharing the machine, the 30 cal runs of `signoff sim signoff/manpd.toml cal
cal_range --corner C --samples 5 --seed 1 -j 8` at typ, slow and fast took 66 to 90 s each, and
the two mode-change runs at typ 95 and 98 s (2026-12-25, commit ca64f89). The three corners and the
mode-change runs took 9 min 20 s of wall time together, against about 6.5 minutes for each cal
run before.

## Clean-clone CI with the skew corner

The clean-clone `.ci/run` with an empty HOME on commit de39c0e (2026-12-26) took 24 min 25 s on
8 cores and passed. The channel's 39 rows took 1087 s, now with the skew corner, the separate
fingers and range_hold, and its four planted faults 304 s. The core's configuration and the builds
took the rest. Its values.csv equals that of the sign-off run at commit 0e0c08a. The commits after
it change documents only.

## Clean-clone CI after the move

The clean-clone `.ci/run` with an empty HOME on commit 4eab59b (2026-12-26) took 24 min 52 s on
8 cores and exited 0. The core's verdict was SIGNOFF PASS and the channel's SIGNOFF OPEN, with
noise_range at skew as its only open row (signoff/pending). Its values.csv of both configurations
equals that of `make check` on a fresh clone at commit 4f55798, whose datasheet is committed. The
times of the make targets on that fresh clone are in the README.

## Clean-clone CI after the done fix

The clean-clone `.ci/run` with an empty HOME and the default PATH on commit 9115c7d (2026-12-26)
exited 0 after 56 min 31 s on 8 cores, past the 30 minutes allowed. The channel's 39 rows took
2489 s and its four planted faults 764 s. The run at 4eab59b took 24 min 52 s, and the commits
since then change the calibration logic, add two logic-bench cases and change documents, which
adds seconds. The machine ran slower per run in this session. The logic bench took 12.9 s at
commit 8bdb761, before any change, against the 4 s recorded above, and the 172 benches of the
channel's rows summed to 329 CPU-minutes. The verdicts were SIGNOFF PASS for the core and SIGNOFF
OPEN for the channel, with noise_range at skew as its only open row.
