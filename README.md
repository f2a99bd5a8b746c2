# manpd

manpd is a transimpedance channel for the monitor photodiode of a laser driver, in IHP SG13G2
with sg13_lv devices only. It turns 0.5 to 20 uA of photocurrent into a voltage with 25 kOhm of
gain, running from 1.08 to 1.32 V and -20 to 85 C. At power-up it trims its own offset with a
6-bit current DAC and a successive-approximation search, with the laser off.

The photodiode's cathode sits on the supply and its anode on `pd`. A two-stage Miller OTA holds
`pd` at the 0.75 V reference through the rppd feedback resistor Rf, so `out` falls from 0.75 V
in the dark to 0.25 V at full scale.

```
                    vdd
                     |
               photodiode (2 pF)          Rf 25 kOhm
                     |              +------/\/\/------+
   pd o--------------+--------------+                 |
                     |                                |
                   S_in (follow)                      |
                     |            +---------+         |
                     +---- inn -->| -       |         |
                     |            |   OTA   |----+----+------o out
                   S_sh (short)+->| +       |    |
                     |         |  +----+----+    +--> latch inp
   vref o------------+---------+-------|------------> latch inm --> cmp
                                       |
                          trim DAC, code[5:0] (trima, trimb)
   bias: ibp (PTAT) and ibz (flat) from the beta-multiplier reference
   clk, rst_n --> SAR logic --> code[5:0] cal follow short strobe done
```

Rf runs from `out` to `pd` and never through a switch. S_in joins `pd` to the OTA input and
carries no current, so its resistance adds neither gain error nor nonlinearity.

## Results

Every figure below is from the schematic (transistors, kit devices, estimated wire loads), made
by the sign-off run named under the table. Nothing is drawn or extracted yet.

| Figure | Specification | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Offset after calibration, 5 seeds each (mV) | within +-1 (stretch +-0.5) | -0.16 to +0.13 | -0.40 to +0.20 | -0.36 to +0.13 | met, stretch met |
| Offset before trim, 5 seeds each (mV) | reported | -0.22 to +0.70 | -0.78 to +0.13 | +0.58 to +1.51 | |
| Cycles to done | at most 400 | 387 | 387 | 387 | met |
| Transimpedance, 0.5 to 20 uA (kOhm) | 24.5 to 25.5 at typ, 22 to 28 | 24.87 | 27.18 | 22.63 | met |
| Nonlinearity (% of full scale) | at most 0.5 | 0.035 | 0.037 | 0.034 | met |
| -3 dB bandwidth, 2 pF source (kHz) | at least 150 | 1298 | 990 | 1730 | met |
| Peaking (dB) | below 1 | 0 | 0 | 0 | met |
| Phase margin at 0 and 20 uA (deg) | at least 60 | 74.0 | 77.7 | 69.7 | met |
| Input noise, 1 to 150 kHz (nA rms, from .noise) | below 1.5 | 0.89 | 0.80 | 1.02 | met |
| Trim span, half range (mV) | at least 15 | 18.3 | 19.7 | 17.7 | met |
| DAC worst step error, 5 seeds each (LSB) | at most 0.5 (own row) | 0.20 | 0.23 | 0.16 | met |
| Reference settling, 1 us and 1 ms ramps (us) | at most 20 | 0.91 | 1.12 | 0.29 | met |
| Supply current at zero input (uA) | below 60 (stretch 35) | 42.4 | | | met, stretch missed |
| Phase margin, fast MOS with high-sheet rppd at 1.08 V, 20 uA (deg) | at least 60 (own row) | | | 64.5 | met |

Run: `make check` (pytest, then `signoff run signoff/manpd.toml`) on 2026-12-25, schematic, verdict
SIGNOFF OPEN with the model, the logic bench and the logic flow open. Where a bench runs more than
once at a corner (phase margin at 0 and 20 uA, start-up on two ramps), the worst value is given.

Two results outside the table matter to a user. A part calibrated at -20 C and run at 85 C
moves by about +1 mV, because the OTA's own offset drifts while the trim scale stays flat. A
photocurrent of 1 uA during calibration moved one slow sample by +0.6 mV, still within the row.
Both runs are recorded in doc/design_review.rst (findings 6 and 7).

Rows of the specification that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| Reference | cells/bias.spice | vdd vss ibp ibz |
| OTA | cells/ota.spice | vdd vss inp inn pd out ibp ibz trima trimb |
| Trim DAC | cells/trimdac.spice | vdd vss ibz code0..code5 cal trima trimb |
| Core (OTA and DAC) | cells/core.spice | vdd vss inp inn pd out ibp ibz code0..code5 cal trima trimb |
| Calibration switches | cells/calsw.spice | vdd vss pd inn vref follow short |
| Latch | cells/latch.spice | vdd vss inp inm strobe cmp |
| Top | cells/manpd.spice | vdd vss vref pd out code0..code5 cal follow short strobe cmp |
| Logic | rtl/manpd_cal.sv | clk rst_n cmp code[5:0] cal follow short strobe done |

Every line between the logic and the analog blocks passes one kit buffer, so each port keeps its
sense. A higher code lowers `out`, `cmp` = 1 means `out` above `vref`, and the search keeps a trial
bit when `cmp` = 1.

## Calibration

After reset release the logic synchronises reset for 2 cycles and then runs six trials of 64
cycles at 1 MHz, MSB first, starting at code 32. Done rises at cycle 387.

| Cycles of a trial | follow | short | strobe |
|---|---|---|---|
| 0 to 31 | 1 | 0 | 0 |
| 32 to 62 | 0 | 1 | 0 |
| 63 | 0 | 1 | 1 |

In the follow phase the TIA settles as a unity-gain follower of `vref`. In the short phase S_in
opens and S_sh ties the OTA input to `vref`, so the open-loop OTA integrates its residual offset.
The latch compares `out` with `vref` on the strobe, and the logic takes `cmp` at the next edge.
A centring unit of half an LSB sinks from the output side of the load during the search and is
dumped to the supply after done, so the residual lies within half an LSB.

## Make targets

| Target | What it does |
|---|---|
| `make` | Builds the calibration logic for ngspice's d_cosim through Verilator (build/cosim). |
| `make size` | gm/ID tables of sg13_lv from ngspice, then the lowest-current OTA that meets the slew-rate, GBW, phase-margin and noise constraints. Prints gm/ID, ID/(W/L), W and L of each device and writes cells/ota_sizes.spice, which cells/ota.spice must match. |
| `make sim CORNER=slow` | Every bench at one corner (typ, slow or fast) through `signoff sim`. |
| `make cal SEED=7` | One mismatch sample of the whole channel through calibration at the typical corner. Prints the trim code, the offset before and after trim, and the cycles to done. |
| `make test` | The Python tests (sizing, scripts). |
| `make check` | The tests, then `signoff run` on each configuration in signoff/. This is the test command of CI. |
| `make layout`, `make model`, `make datasheet` | Not built yet. They stop with an error and are listed in signoff/pending. |

`signoff sim` takes no fewer than two mismatch samples, so `make cal SEED=7` runs seeds 70001 and
70002 on two cores and reports the first. `signoff sim --corner` holds every row at the corner
given, the typical-only rows too, so `make sim CORNER=slow` reports transimpedance_typ as missed
(27.18 kOhm against 24.5 to 25.5) and exits with an error after printing every figure.

## Setting up and running

The project needs ngspice 45 with OSDI, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
and `signoff`, the sign-off command. On a fresh machine:

```
python3 -m pip install -r requirements.txt && make    # Python packages and the d_cosim library
make check                                            # pytest, then signoff run on each configuration
```

`.ci/run` does the same in a fresh virtual environment under build/, with an empty HOME, and
prints signoff/pending at the end.

`signoff` is the tool that judges this project. It runs the benches at the corners of the
specification, with fixed-seed mismatch where matching matters, and compares each figure with
the locked limits in signoff/manpd.limits.toml. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Documents

- doc/design_review.rst keeps the review of the plan, one row a finding, with the run that covers it.
- doc/failures.md lists the design failures met so far.
- doc/reference.md describes the reference, its loop margins and its start-up.
- doc/timing.md records the run times of the long benches and of the whole sign-off.
