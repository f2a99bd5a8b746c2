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

The tail and the class-A sink both mirror the PTAT current ibp, so the second stage tracks the
first over temperature and a trim found at one temperature holds at another. The DAC units take
the flat current ibz, so the trim scale does not move with temperature either.

## Results

The core (the OTA with its trim DAC) is drawn and every channel figure below simulates its
extracted netlist with wiring capacitance. The reference, the calibration switches, the latch and
the kit buffers around them are schematics with estimated wire loads. The figures come from the
sign-off run named under the table.

| Figure | Specification | typ | slow | fast | skew | Status |
|---|---|---|---|---|---|---|
| Offset after calibration, 5 seeds each (mV) | within +-1 (stretch +-0.5) | -0.19 to +0.04 | -0.24 to +0.00 | -0.23 to +0.04 | | met, stretch met |
| Offset before trim, 5 seeds each (mV) | reported | -0.46 to +0.34 | -0.52 to +0.25 | -0.49 to +0.33 | | |
| Cycles to done | at most 400 | 387 | 387 | 387 | | met |
| Transimpedance, 0.5 to 20 uA (kOhm) | 24.5 to 25.5 at typ, 22 to 28 | 24.96 | 27.23 | 22.72 | 24.98 | met |
| Nonlinearity (% of full scale) | at most 0.5 | 0.026 | 0.065 | 0.014 | 0.092 | met |
| -3 dB bandwidth, 2 pF source, 0 and 20 uA (kHz) | at least 150 | 1469 | 1131 | 1890 | 1082 | met |
| Peaking, 0 and 20 uA (dB) | below 1 | 0.07 | 0.42 | 0.11 | 0.00 | met |
| Phase margin at 0 and 20 uA, top's loads (deg) | at least 60 | 67.3 | 63.6 | 66.2 | 74.0 | met |
| Input noise, 1 to 150 kHz (nA rms, from .noise) | below 1.5 | 0.93 | 0.84 | 1.04 | 1.11 | met |
| Trim span, half range (mV) | at least 15 | 18.0 | 19.4 | 17.3 | 18.3 | met |
| DAC worst step error, 5 seeds each (LSB) | at most 0.5 (own row) | 0.25 | 0.30 | 0.20 | | met |
| Offset drift to -20 and 85 C, code held, 5 seeds each (mV) | within +-0.5 (own row) | -0.04 to -0.01 | +0.19 to +0.28 | -0.01 to +0.08 | | met |
| Offset with the code held across a range change, both ways, 5 seeds each (mV) | within +-1 (own row) | -0.38 to +0.28 | -0.30 to +0.28 | +0.04 to +0.22 | -0.67 to +0.25 | met |
| Reference settling, 1 us and 1 ms ramps, core's diodes (us) | at most 20 | 0.99 | 1.13 | 0.29 | 0.58 | met |
| Reference local loop margin (deg) | at least 45 (own row) | 59.5 | 63.6 | 56.6 | 58.7 | met |
| Supply current at zero input (uA) | below 60 (stretch 35) | 44.9 | | | | met, stretch missed |
| M6 current at 20 uA (uA) | at least 4 at slow (own row) | | 4.57 | | | met |
| Phase margin and M6 current, fast MOS with high-sheet rppd at 1.08 V, 20 uA | at least 60 deg and 4 uA (own rows) | | | 66.5 deg, 17.84 uA | | met |
| Core bandwidth, extracted core alone (kHz) | at least 150 | 1469 | 1131 | 1890 | | met |
| Model against transistors, DC transfer (% of full scale) | within 0.5 | 0.0032 | 0.0071 | 0.0035 | 0.0055 | met |
| Logic bench, searches on the wrong code and reset failures | 0 | 0 | | | | met |
| Routed logic, worst setup and hold slack at slow and fast Liberty, 5 % derate (ns) | at least 0 | 299.2, 0.118 | | | | met |
| Routed logic, detailed-route violations | 0 | 0 | | | | met |

Run: `make check` on a fresh clone on 2026-12-26 at commit 4f55798, which runs `signoff run` on
signoff/manpd.toml and signoff/core.toml. The core's verdict was SIGNOFF PASS, with zero DRC errors
and LVS matched. The channel's was SIGNOFF OPEN, because the 200 uA range's noise misses at skew
and stands in signoff/pending (below). Every other figure equals that of the run at commit 0e0c08a.
The logic bench's row (the RTL around the Verilog-A model) and the two rows of the routed logic
come from `make logic` and `make flow` at commit fa9a62c, after the change to the logic that keeps done high until reset (doc/failures.md).
The clean-clone `.ci/run` at commit 9115c7d gave the same figures for those rows, and every other
figure of doc/datasheet.md, which is regenerated from that run, is unchanged.
The noise figures rose when the benches began to integrate up to 150 kHz rather than 141 kHz
(doc/failures.md). The
channel's benches take the extracted core with every matched finger kept as Magic writes it and
the shorted dummies dropped (layout/reduce_extracted.py, doc/extraction.md). A blank cell is a
corner where the row does not run. The skew corner (fast NMOS, slow PMOS, 1.08 V, 85 C) holds
every row that names no corners, while the calibration, DAC, drift and sampled rows keep typ, slow
and fast. Where a bench runs more than once at a corner (phase margin at 0 and 20 uA, bandwidth
and peaking in the dark and at full scale, start-up on two ramps), the worst value is given. The
drift row is the change of offset from the calibration temperature with the trim code held, so at
the typ, slow and fast corners a part calibrated at -20 C and run at 85 C moves by at most 0.28 mV
on top of its residual (0.30 mV in the 200 uA range). The drift rows do not run at the skew corner,
where a part moves more. doc/datasheet.md lists every figure of this run with its source.

The core measures 237.8 x 93.2 um (22,156 um2). Its layout (doc/core_layout.png, drawn by
layout/core.py) has the largest N+ distance to a substrate tie at 12.98 um against the 20 um of
LU.b, and the narrowest space beside a wide line at 0.27 um on Metal1 (0.22 um needed) and
0.40 um on Metal3 (0.24 um needed), as measured by layout/rules.py. The kit's own DRC deck does
not flag a space that is too narrow between two wide lines, because each wide edge shields the
other, so the wide-line figures rest on layout/rules.py alone.

A photocurrent present during calibration shifts the trim by 0.022 to 0.087 mV per uA
(input-referred, fast to slow), measured on the schematic with two seeds at each corner
(doc/crossings.md). Up to 1 uA of light no code moved. At 5 and 10 uA some parts ended one step
lower, and the worst ended at +0.84 mV, still within the offset row. Calibration must still run
with the laser off.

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
| 200 uA range | cells/range.spice | vdd vss pd out trimb ibp range |
| Top | cells/manpd.spice | vdd vss vref pd out code0..code5 cal follow short strobe cmp range |
| Logic | rtl/manpd_cal.sv | clk rst_n cmp range code[5:0] cal follow short strobe done |

The core is drawn by layout/core.py from the kit's PCells, with the sizes read from the netlists at
each run.

| Group | Arrangement |
|---|---|
| Input pair | ABBA over BAAB in segments of four fingers on one tail, dummies at the row ends |
| Load and M6 | M3 and M4 interdigitated in one row above the pair, M6 in four rows above them, one NWell |
| Sink, tail, ibp diode | The diode row in the middle, a tail row on each side, then the sink rows, with substrate ties every six rows |
| DAC | 64 unit strips (each a series stack of six 0.5 x 8 um cells) about the ibz diode's strips, every binary group centred on the diode, dummy strips and cells around them |
| Switches | Seven slices of a kit inverter and a steering switch on the far side of the DAC |
| Passives | Cc beside M6, Rz under it, Rf as two series strips of 48.5 um beside `out` and `pd` |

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

`range` passes two synchronising flops. The level present at reset release is not counted as a
change, so a power-up in either range calibrates in that range and done rises at cycle 387. Once
high, done stays high until rst_n falls. After done a range change leaves the code, done and every
other output where they are. A range change is made when the light is high, and a new search would
take the photocurrent for offset (with 100 uA present, a restarted search left +1.04 mV once the
light went), so the code found at power-up is held.

A change that the first synchronising flop takes before the edge at which done would rise restarts
the search, because the trials taken so far ran in the other range. done does not rise while the
two flops differ, so it waits for the restart, which takes effect at the third rising clock edge
after the change, and rises at the 388th. A change that the first flop takes at the edge that raises
done, or later, is held. At 1 MHz a change between the 385th and 386th edges after the release
therefore restarts the search, and one between the 386th and 387th edges is held. A change close
to the 386th edge may go either way, and done rises once in both. A change that arrives while a
restart is on its way restarts again, so a pulse during the search ends with a search in the range
the channel is left in. The analog range switch acts at once, so the old search runs on for up to
2.5 cycles in the new range, and the restart discards any decision taken then. The laser is off
during a search, so a restart under light does not arise in normal operation.

## 200 uA range

With `range` high, cells/range.spice joins a second rppd branch R2 from `out` to `pd` in parallel
with Rf, for 2.5 kOhm and 200 uA of full scale. It is a block of its own beside the drawn core, so
the core was not redrawn.

- The branch's switch sits at the `pd` end, where the loop holds 0.75 V, so its gate drive does not
  move with the signal. It is a 120 um PMOS with its well on `pd`, which keeps the body effect and
  the supply out of its resistance, beside a 20 um NMOS. Its resistance runs from 26 to 55 Ohm over
  the corners, within +-0.5 % of the 2.78 kOhm branch.
- A sink boost of about 340 uA at typical (305 fingers of 1 x 4 um) is mirrored from ibp in two
  steps, so it stays PTAT like the main sink. The first mirror is cascoded from `vref`, because
  with its drain following the supply the boost moved 10 % against the main sink between the slow
  and fast corners, and that spread turned into offset drift in the range. At the slow corner and
  200 uA the two sinks keep 234.5 uA.
- M6b (873 fingers of M6's 1 x 2 um finger, the boost-to-sink ratio at slow) is switched in beside
  M6 with the boost, so M6 keeps about its own current and Vsg6 does not move. Its gate joins the
  first-stage output through a long transmission gate (0.5 um), because that switch's leakage at
  85 C flows into the first stage, where 12 nA moves the offset by 0.5 mV.
- M6b's gate is far larger than Cc, so a Miller capacitor of its own (2 pF of cmim) joins `out` to
  M6b's gate in the range. Without it the output stage turned inductive at full scale and the
  response peaked by 2.4 dB near 5 MHz at slow. With `range` low both of its plates are switched
  onto `out`, so it loads nothing in the 25 kOhm range.
- With `range` low the block's parasitics cost the 25 kOhm loop about 2 degrees of margin, and the
  off boost leaks about 1.3 uA at 85 C (an operating point at the fast corner, outside CI), which
  moves the dark offset by 0.015 mV. Every channel bench includes the block.

The range's rows are project rows in signoff/manpd.toml, with the specification's 25 kOhm limits
scaled to the range where the row is a current. All of them but the noise at skew are met in the
sign-off run named above (commit 4f55798):

| Figure, 200 uA range | Limit (own rows) | typ | slow | fast | skew |
|---|---|---|---|---|---|
| Transimpedance, 5 to 200 uA (kOhm) | 2.45 to 2.55 at typ, 2.2 to 2.8 | 2.510 | 2.749 | 2.278 | 2.515 |
| Nonlinearity (% of full scale) | at most 0.5 | 0.027 | 0.080 | 0.016 | 0.093 |
| -3 dB bandwidth, 0 and 200 uA (kHz) | at least 150 | 726 | 564 | 953 | 528 |
| Peaking, 0 and 200 uA (dB) | below 1 | 0 | 0.05 | 0 | 0 |
| Phase margin at 0 and 200 uA (deg) | at least 60 | 86.0 | 83.6 | 85.7 | 86.2 |
| Input noise, 1 to 150 kHz (nA rms, from .noise) | at most 15 | 12.2 | 11.4 | 13.3 | 15.3, missed |
| Offset after calibration in the range, 5 seeds each (mV) | within +-1 | -0.13 to +0.07 | -0.09 to +0.11 | -0.20 to +0.04 | |
| Cycles to done, 5 seeds each | at most 400 | 387 | 387 | 387 | |
| Offset after a range change under light, up and down (mV) | within +-1 | -0.20, -0.23 | | | |
| Cycles from a range change until `out` settles, up and down | at most 400 | 4, 2 | | | |
| Offset drift to -20 and 85 C, code held, 5 seeds each (mV) | within +-0.5 | -0.03 to +0.03 | +0.16 to +0.30 | -0.02 to +0.08 | |
| Trim span, half range (mV) | at least 15 | 18.0 | 19.4 | 17.3 | 18.3 |
| Sinks at 200 uA and 0.20 V (uA) | at least 204 at slow | | 234.5 | | |
| Model against transistors, DC transfer, 5 to 200 uA (% of full scale) | within 0.5 | 0.0029 | 0.0137 | 0.0038 | |
| Supply current at zero input (uA) | reported | 395.4 | 289.4 | 548.7 | 472.8 |

The range's noise at skew is 15.26 nA against its 15 nA. Most of it is the reference's noise, which
the boost mirrors 85 times onto `out`, and a first filter on the boost's gate cost the range its
dark operating point at skew (doc/failures.md). The row stands in signoff/pending until the second
stage is redesigned.

A range change after calibration keeps the code found at power-up, and two benches show what that
leaves. benches/range_hold.sp sets the code by a DC search in one range, as the drift bench does,
and reads the offset with that code in the other range, both ways, on five mismatch samples at
every corner (project row offset_range_held, within +-1 mV). The mode-change bench
(benches/mode_change.sp) runs the whole channel with the logic in d_cosim. It powers up and
calibrates dark in one range, the light rises (20 uA before a change up to the 200 uA range, 15 uA
before a change down), the range changes between two clock edges, and the light falls once `out`
has settled. One run each way at typ holds the rows offset_after_range_change (the offset once the
light is gone, within +-1 mV) and cycles_after_range_change (the cycles from the change until `out`
stays within 1 mV of its settled value under light, at most 400). `make range-change` runs both
ways on five samples. In its run of doc/range_change.md (commit 0e0c08a) all ten runs kept the
code and done, and left -0.31 to +0.15 mV after at most 4 cycles. The range block's
benches also ran at the crossings of doc/crossings.md, where every row held.

## Model, logic bench and flow

The Verilog-A channel (model/manpd.va, doc/model.md) has the ports of the top and is fitted at
each corner from block runs of the same netlists, the extracted core among them. Against the
transistors (extracted core) its DC transfer differs by at most 0.007 % of full scale, and its
transimpedance, bandwidth and noise come within 0.01 %, 2.7 % and 0.6 % at the three corners. In
the 200 uA range, where it adds R2, the boost and the range's own stage and load terms, the DC
transfer differs by at most 0.014 % and the bandwidth by up to 8 % (model bench of the clean-clone
CI run at commit 1511e94). doc/model.md gives the equations, the fits and the results of
`make model`.

The logic bench runs the SystemVerilog search in d_cosim around the model for 26 offsets: both
signs, one beyond each end of the trim span, and pairs 4 % of an LSB either side of nine code
boundaries. Each search must end on the largest code whose offset with the centring unit is still
positive, and done must rise at cycle 387. Fifteen more cases hold `range` high from power-up,
change it in the middle of a search, on the last edges before done and after done, or pulse it for
one or two cycles in a search, across done and after done. Two of them give the model 9.13 mV of
offset with `range` low and 11.71 mV with it high (0.571 mV a code), so that a code found in the
wrong range shows, and change `range` after the 385th and after the 386th edge. A change in a
search must restart at code 32 with done 388 cycles after the last change, a change after done must
leave every output unmoved, and done must stay high from its rise to the end of every case. The reset test in Icarus asserts reset at power-up with every input unknown, after done,
in the middle of a search and as a pulse shorter than a cycle, with `range` unknown during reset,
held at either level, and changed or pulsed in a search, about done and after done. It fails on any
unknown output from the first clock edge after rst_n falls, on a wrong trial sequence, on a change
restarted or held against the rule above, when done misses its cycle, or when done falls while
rst_n is high.

flow/run_flow.py takes rtl/manpd_cal.sv through OpenROAD-flow-scripts on sg13g2_stdcell with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and times the routed design with its
parasitics at each corner alone with a 5 % derate. In `make flow` at commit fa9a62c the routed
logic has 152 cells on 2,480.3 um2 of standard-cell area in a core of 79.20 x 75.60 um, with no
route violation. Its setup slack (299.16 ns at the slow corner) is set by a 500 ns bound on the
asynchronous reset input, and the register paths have about 798 ns to spare. The worst hold slack
is 0.118 ns, from the `code[1]` flop to its output port at the fast corner.

## Setting up

The targets use these tools, each on the PATH:

| Tool | Used by |
|---|---|
| make, g++ | every target; g++ builds the d_cosim library |
| Python 3.11 or later, with venv | every script; the packages are pinned in requirements.txt |
| ngspice 45 with OSDI and vlnggen | every bench, `make size`, `make cosim` |
| Verilator | `make cosim`, through ngspice's vlnggen |
| Icarus Verilog (iverilog, vvp) | the reset test of `make logic` |
| OpenVAF | `make osdi` (the Verilog-A channel) |
| KLayout, with its Python module | `make layout`, the layout tests, `make datasheet` |
| Magic and Netgen | extraction, DRC and LVS, run by `signoff` |
| Yosys and OpenROAD, with OpenROAD-flow-scripts | `make flow` and the flow bench |
| signoff | `make check`, `make sim`, `make cal`, `make model`, `make range-change`, the extraction |

Two folders must be named in the environment, and no target falls back to a default:
`PDK_ROOT` holds ihp-sg13g2 (the IHP SG13G2 PDK), and `FLOW_HOME` is the flow folder of
OpenROAD-flow-scripts. A target that needs one stops before any run when it is unset or does not
hold what it should, and names the folder that was searched.

On a Debian system the Python packages go into a virtual environment in the clone, since pip
refuses the system Python (PEP 668). In a fresh shell, from the clone's root:

```
python3 -m venv build/venv
. build/venv/bin/activate
pip install -r requirements.txt
export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow   # where the PDK and the flow are on this machine
make                                                # d_cosim library, Verilog-A model, core GDS and extraction
make check                                          # pytest, then signoff run on each configuration
```

The clone needs about 0.65 GB once every target has run, nearly all of it under build/ (the
virtual environment, the sign-off runs and the extraction). `.ci/run` does the same as above in
the clone's own virtual environment, with an empty HOME, and prints signoff/pending at the end.

## Make targets

Every run target writes into build/ alone. The GDS and the extraction are files that `make`
rebuilds only when the core's netlist or the drawing scripts change, and two runs in one clone
never draw or extract at the same time. Only `make datasheet` and `make size` write committed
files. The times were taken on a fresh clone on the project's 8-core machine on 2026-12-26 (commit
4f55798), each target alone, in the order of the set-up above.

| Target | What it does | Time |
|---|---|---|
| `make` | Builds the calibration logic for ngspice's d_cosim through Verilator (build/cosim), compiles the Verilog-A channel with OpenVAF (build/model/manpd.osdi), draws the core (build/gds/core.gds), extracts it with Magic through `signoff extract` and writes the netlist without its shorted dummies that the channel's benches simulate (build/extracted/core_reduced.spice). | 13 s on a fresh clone |
| `make size` | gm/ID tables of sg13_lv from ngspice, then the lowest-current OTA that meets the slew-rate, GBW, phase-margin and noise constraints. Prints gm/ID, ID/(W/L), W and L of each device, writes build/sizing/ota_sizes.spice and says whether it equals cells/ota_sizes.spice, the record that cells/ota.spice follows. | 1 s |
| `make layout` | Draws the core into build/gds/core.gds and build/gds/core_layout.png, then prints its size and the measured LU.b and wide-line spaces. Exits with an error when a rule is broken. | about 10 s when the core has changed, nothing otherwise |
| `make cal SEED=7` | One mismatch sample of the whole channel through calibration at the typical corner. Prints the trim code, the offset before and after trim, and the cycles to done. `RANGE=1` calibrates in the 200 uA range. | 79 s |
| `make sim CORNER=slow` | Every bench at one corner (typ, slow, fast or skew), or at several with commas (`CORNER=typ,slow`), through `signoff sim` into build/sim-CORNER. | 6 min |
| `make model CORNER=typ` | Fits the Verilog-A channel at one corner, runs ten dac bench samples there, then the model's full linearity sweep and the trim residual over 1,000 seeds (doc/model.md). Writes build/model/results.json and build/model/trim_residual.png. | 4 min 17 s |
| `make range-change SEED=1` | Both directions of the mode-change bench on five mismatch samples at typ (seeds 10001 to 10005), with a line for each run. | 8 min 8 s |
| `make logic` | The logic bench alone: the search around the model in d_cosim, and the reset test in Icarus. | 5 s |
| `make flow` | The calibration logic through the OpenROAD flow on sg13g2_stdcell, with its slack at the slow and fast Liberty. | 59 s |
| `make test` | The Python tests. | 4 s |
| `make check` | The tests, then `signoff run` on each configuration in signoff/. This is the test command of CI. | 23 min |
| `make datasheet` | Writes doc/datasheet.md and its plots from the last `make check` and the last `make model CORNER=typ`, and copies the layout and trim-residual pictures into doc/. | 3 s |

A seed maps to its mismatch samples as `signoff sim --seed` draws them: seed S runs samples
S*10000+1 upwards. `signoff sim` takes no fewer than two samples, so `make cal SEED=7` runs
samples 70001 and 70002 on two cores and reports the first. ngspice takes sample seeds up to
2^31 - 1, so SEED runs from 1 to 214748 for `make cal` and `make range-change`.

`signoff sim --corner` holds every row at the corners given, the typical-only rows too. `make sim`
therefore ends with one line that names the rows meant for other corners alone that missed, and
says whether anything else missed. Its status is an error only in that case. At slow, for
example, transimpedance_typ is judged and missed (27.23 kOhm against 24.5 to 25.5).

`signoff` is the tool that judges this project. It runs the benches at the corners of the
specification, with fixed-seed mismatch where matching matters, and compares each figure with
the locked limits in signoff/manpd.limits.toml and signoff/core.limits.toml. For the drawn core it
also runs the kit's DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | The channel's subcircuits, one block a file, and the generator of the trim DAC's unit instances |
| benches/ | The ngspice decks, the command benches (stage currents, reference loop, noise shares), the roles of the core's devices and the runner they share |
| benches/logic/ | The logic bench around the Verilog-A channel, and the reset test |
| rtl/ | The calibration logic, its d_cosim wrapper and the build of the d_cosim library |
| model/ | The Verilog-A channel, its fit, the model bench and the linearity and trim-residual sweep |
| layout/ | The core's drawing, its rule measurements and the reducer of Magic's extraction |
| sizing/ | The gm/ID sizing of the OTA |
| flow/ | The OpenROAD flow of the logic and its timing scripts |
| doc/ | The notes, the datasheet, its template and its generator |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| scripts/ | The helpers of the Makefile: the value checks, the cal and range-change reports and the summary of `make sim` |
| tests/ | The Python tests, their cases (tests/cases) and the planted faults (tests/faults) |

Moving the scripts into these folders changed no figure. The values.csv of both sign-off runs of
the clean-clone CI at commit de39c0e, before the move, and of `make check` at commit 60827e8,
after it, are identical (274 values of the channel and 4 of the core).

## Documents

- doc/design_review.rst keeps the review of the plan, one row a finding, with the run that covers it.
- doc/failures.md lists the design failures met so far.
- doc/reference.md describes the reference, its loop margins and its start-up.
- doc/crossings.md records each block's shortest bench at the crossings of process, supply,
  temperature and passives that the corners do not cover, and the trim error per uA of light
  during calibration.
- doc/range_change.md records the offset that the held code leaves after a range change, on the DC
  bench at every corner and through the whole channel under light.
- doc/timing.md records the run times of the long benches and of the whole sign-off.
- doc/extraction.md describes the reduced extraction of the core and its mismatch spread against
  Magic's netlist.
- doc/model.md gives the channel model's equations, how each parameter is fitted, and the results
  of `make model`.
- doc/datasheet.md is generated by `make datasheet` from the last sign-off run.
