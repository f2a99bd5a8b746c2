# Corner crossings

The three locked corners pair slow MOS with the low supply, -20 C and high-sheet passives, and fast
MOS with the high supply, 85 C and low-sheet passives. Before we count the corners as closed, each
block's shortest bench ran once more at the crossings that the specification's ranges allow (1.08 to
1.32 V, -20 to 85 C, every MOS and passive corner). These runs are made by hand outside CI. The
schematic under test has the OTA's class-A sink mirrored from the PTAT current ibp (140 fingers,
35 uA typical), and every figure in this note is from the schematic.

## Crossings

- slow: ss, 1.08 V, -20 C, wcs resistors and capacitors. The locked slow corner is itself the slow
  and cold crossing, so it stands for it here.
- slow_hot: ss, 1.08 V, 85 C, wcs.
- fast_cold: ff, 1.32 V, -20 C, bcs.
- fast_hot_low: ff, 1.08 V, 85 C, bcs.
- ffwcs_cold and ffwcs_hot: ff MOS with wcs passives at 1.08 V, at -20 and 85 C.
- ffwcs_hot_high: ff MOS with wcs passives at 1.32 V and 85 C. We added it because the low supply
  is not the worst there. The output at 20 uA is 0.196 V against 0.197 V at 1.08 V, and the
  reference loop's margin is 56.3 deg against 57.4 deg.
- ssbcs_cold and ssbcs_hot: ss MOS with bcs passives at 1.08 V, at -20 and 85 C.

The hbt key follows the passives, although manpd has no HBT.

## Benches and runs

Each block runs its shortest benches:
- reference (bias): startup on a 1 us and a 1 ms supply ramp, and reference_loop.
- core (OTA and trim DAC): loop at 0 and 20 uA, stage for the M6 and sink currents at 20 uA, dc and
  dac.
- calibration switches and latch: cal, the whole circuit with the logic in d_cosim, on mismatch seeds
  30001 and 30002, and ac, which holds the switches in normal mode.

signoff/crossings/crossings.toml holds the crossings as corners beside the three locked ones, the
benches, and rows that carry the limits of the sign-off rows. Two rows hold budgets of the design
rather than of the specification: the output at 20 uA stays above 0.19 V, and M6 keeps 4 uA at
20 uA. The file does not include the locked limits, and it sits in a subfolder so that make check
does not run it. `signoff validate` accepts it. signoff refused one thing on the way, the light row
before it had a limit or a stretch flag ("the [[spec]] row 'offset_after_light' needs min or max,
or stretch = true"), so that row now says `stretch = true`. Each crossing ran as

```
signoff sim signoff/crossings/crossings.toml startup reference_loop loop stage dc dac ac --corner NAME -j 1 --out build/crossings/NAME/bench
signoff sim signoff/crossings/crossings.toml cal --corner NAME --samples 2 --seed 3 -j 2 --out build/crossings/NAME/cal
```

The short benches first ran while the loop bench still printed the M6 and sink currents itself.
After those currents moved to the stage bench we ran them again, and all 387 figures that both runs
printed agree. The table gives the second run.

## Results

No block stops working at any crossing, and every figure meets its limit. The thinnest margins are
these:
- The trim span is 15.46 mV at ffwcs_cold on the nominal sample, 0.46 mV above the limit. The flat
  current that feeds the DAC is 0.81 uA there.
- The output at 20 uA is 0.196 to 0.198 V at the three hot crossings with wcs passives (slow_hot,
  ffwcs_hot and ffwcs_hot_high), against the 0.19 V floor. The sink stays saturated, but only
  just. An operating point of the stage bench's circuit, run directly in ngspice from the deck that
  signoff wrote with the sink's Vds and vdss printed (build/crossings/sat), puts Vds 21 to 22 mV
  above the model's vdss at those crossings (0.196 V against 0.175 V at ffwcs_hot_high) and 87 mV
  above it at slow and ffwcs_cold.
- M6 keeps 4.58 uA at slow and 5.36 uA at ffwcs_cold at 20 uA, against the 4 uA budget. Every
  other crossing leaves it 12 uA or more.
- The reference loop's margin is lowest with fast MOS, 56.3 deg at ffwcs_hot_high and 57.4 to
  60.0 deg at the other ff crossings, against 45 deg.
- Every calibration is done at cycle 387 and leaves -0.380 to +0.291 mV.

strobe_gain and i_ssh_na have no limit. Seed 30002 starts 1.8 to 2.6 mV off at code 32, so out at
the first strobe reaches 0.96 to 1.23 V, the top of its swing, and its printed gain (77.6 to 247)
is set by the swing rather than by the OTA. The lowest, 77.6, is at ssbcs_hot. Seed 30001 starts
within 0.32 mV and gives 134 to 245. The current in S_sh stays below 0.5 nA, with the largest
values (0.33 and 0.44 nA) on seed 30002 at fast_hot_low and ffwcs_hot.

The table gives every figure of every crossing. All runs were made on 2026-12-25, and the Run
column names which of the two commands above made the figure.

| Block | Bench | Crossing | Figure | Limit | Result | Run |
|---|---|---|---|---|---|---|
| reference | startup | slow | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 1.12 and 0 us | short benches |
| reference | startup | slow_hot | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.856 and 0 us | short benches |
| reference | startup | fast_cold | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.783 and 0 us | short benches |
| reference | startup | fast_hot_low | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.595 and 0 us | short benches |
| reference | startup | ffwcs_cold | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.999 and 0 us | short benches |
| reference | startup | ffwcs_hot | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.439 and 0 us | short benches |
| reference | startup | ffwcs_hot_high | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.792 and 0 us | short benches |
| reference | startup | ssbcs_cold | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.966 and 0 us | short benches |
| reference | startup | ssbcs_hot | settle_us, 1 us and 1 ms ramps | at most 20 us | met, 0.706 and 0 us | short benches |
| reference | reference_loop | slow | pm_deg | at least 45 deg | met, 63.6 deg | short benches |
| reference | reference_loop | slow_hot | pm_deg | at least 45 deg | met, 60.6 deg | short benches |
| reference | reference_loop | fast_cold | pm_deg | at least 45 deg | met, 58.7 deg | short benches |
| reference | reference_loop | fast_hot_low | pm_deg | at least 45 deg | met, 57.9 deg | short benches |
| reference | reference_loop | ffwcs_cold | pm_deg | at least 45 deg | met, 60 deg | short benches |
| reference | reference_loop | ffwcs_hot | pm_deg | at least 45 deg | met, 57.4 deg | short benches |
| reference | reference_loop | ffwcs_hot_high | pm_deg | at least 45 deg | met, 56.3 deg | short benches |
| reference | reference_loop | ssbcs_cold | pm_deg | at least 45 deg | met, 63.2 deg | short benches |
| reference | reference_loop | ssbcs_hot | pm_deg | at least 45 deg | met, 60.8 deg | short benches |
| core | loop | slow | pm_deg at 0 and 20 uA | at least 60 deg | met, 82.4 and 71.7 deg | short benches |
| core | loop | slow_hot | pm_deg at 0 and 20 uA | at least 60 deg | met, 82.9 and 79.3 deg | short benches |
| core | loop | fast_cold | pm_deg at 0 and 20 uA | at least 60 deg | met, 76.2 and 71.3 deg | short benches |
| core | loop | fast_hot_low | pm_deg at 0 and 20 uA | at least 60 deg | met, 76.9 and 74.6 deg | short benches |
| core | loop | ffwcs_cold | pm_deg at 0 and 20 uA | at least 60 deg | met, 82 and 72.4 deg | short benches |
| core | loop | ffwcs_hot | pm_deg at 0 and 20 uA | at least 60 deg | met, 82.3 and 78.7 deg | short benches |
| core | loop | ffwcs_hot_high | pm_deg at 0 and 20 uA | at least 60 deg | met, 82.2 and 78.5 deg | short benches |
| core | loop | ssbcs_cold | pm_deg at 0 and 20 uA | at least 60 deg | met, 76.8 and 71.7 deg | short benches |
| core | loop | ssbcs_hot | pm_deg at 0 and 20 uA | at least 60 deg | met, 78.5 and 76.3 deg | short benches |
| core | stage | slow | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 4.58 uA | short benches |
| core | stage | slow_hot | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 16 uA | short benches |
| core | stage | fast_cold | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 13.5 uA | short benches |
| core | stage | fast_hot_low | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 28.2 uA | short benches |
| core | stage | ffwcs_cold | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 5.36 uA | short benches |
| core | stage | ffwcs_hot | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 17 uA | short benches |
| core | stage | ffwcs_hot_high | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 17.3 uA | short benches |
| core | stage | ssbcs_cold | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 12.3 uA | short benches |
| core | stage | ssbcs_hot | i_m6_ua at 20 uA | at least 4 uA (sink budget) | met, 27.4 uA | short benches |
| core | stage | slow | i_sink_ua at 20 uA | reported | 24.6 uA | short benches |
| core | stage | slow_hot | i_sink_ua at 20 uA | reported | 36 uA | short benches |
| core | stage | fast_cold | i_sink_ua at 20 uA | reported | 33.5 uA | short benches |
| core | stage | fast_hot_low | i_sink_ua at 20 uA | reported | 48.3 uA | short benches |
| core | stage | ffwcs_cold | i_sink_ua at 20 uA | reported | 25.4 uA | short benches |
| core | stage | ffwcs_hot | i_sink_ua at 20 uA | reported | 37 uA | short benches |
| core | stage | ffwcs_hot_high | i_sink_ua at 20 uA | reported | 37.3 uA | short benches |
| core | stage | ssbcs_cold | i_sink_ua at 20 uA | reported | 32.3 uA | short benches |
| core | stage | ssbcs_hot | i_sink_ua at 20 uA | reported | 47.4 uA | short benches |
| core | dc | slow | gain_kohm | 22 to 28 kOhm | met, 27.2 kOhm | short benches |
| core | dc | slow_hot | gain_kohm | 22 to 28 kOhm | met, 27.6 kOhm | short benches |
| core | dc | fast_cold | gain_kohm | 22 to 28 kOhm | met, 22.3 kOhm | short benches |
| core | dc | fast_hot_low | gain_kohm | 22 to 28 kOhm | met, 22.6 kOhm | short benches |
| core | dc | ffwcs_cold | gain_kohm | 22 to 28 kOhm | met, 27.2 kOhm | short benches |
| core | dc | ffwcs_hot | gain_kohm | 22 to 28 kOhm | met, 27.6 kOhm | short benches |
| core | dc | ffwcs_hot_high | gain_kohm | 22 to 28 kOhm | met, 27.7 kOhm | short benches |
| core | dc | ssbcs_cold | gain_kohm | 22 to 28 kOhm | met, 22.2 kOhm | short benches |
| core | dc | ssbcs_hot | gain_kohm | 22 to 28 kOhm | met, 22.6 kOhm | short benches |
| core | dc | slow | nonlinearity_pct | at most 0.5 % | met, 0.0649 % | short benches |
| core | dc | slow_hot | nonlinearity_pct | at most 0.5 % | met, 0.0178 % | short benches |
| core | dc | fast_cold | nonlinearity_pct | at most 0.5 % | met, 0.0195 % | short benches |
| core | dc | fast_hot_low | nonlinearity_pct | at most 0.5 % | met, 0.0106 % | short benches |
| core | dc | ffwcs_cold | nonlinearity_pct | at most 0.5 % | met, 0.0535 % | short benches |
| core | dc | ffwcs_hot | nonlinearity_pct | at most 0.5 % | met, 0.0294 % | short benches |
| core | dc | ffwcs_hot_high | nonlinearity_pct | at most 0.5 % | met, 0.0249 % | short benches |
| core | dc | ssbcs_cold | nonlinearity_pct | at most 0.5 % | met, 0.0295 % | short benches |
| core | dc | ssbcs_hot | nonlinearity_pct | at most 0.5 % | met, 0.0437 % | short benches |
| core | dc | slow | out_fs_v | at least 0.19 V (output range) | met, 0.207 V | short benches |
| core | dc | slow_hot | out_fs_v | at least 0.19 V (output range) | met, 0.198 V | short benches |
| core | dc | fast_cold | out_fs_v | at least 0.19 V (output range) | met, 0.304 V | short benches |
| core | dc | fast_hot_low | out_fs_v | at least 0.19 V (output range) | met, 0.297 V | short benches |
| core | dc | ffwcs_cold | out_fs_v | at least 0.19 V (output range) | met, 0.206 V | short benches |
| core | dc | ffwcs_hot | out_fs_v | at least 0.19 V (output range) | met, 0.197 V | short benches |
| core | dc | ffwcs_hot_high | out_fs_v | at least 0.19 V (output range) | met, 0.196 V | short benches |
| core | dc | ssbcs_cold | out_fs_v | at least 0.19 V (output range) | met, 0.305 V | short benches |
| core | dc | ssbcs_hot | out_fs_v | at least 0.19 V (output range) | met, 0.299 V | short benches |
| core | dac | slow | span_mv | at least 15 mV | met, 19.4 mV | short benches |
| core | dac | slow_hot | span_mv | at least 15 mV | met, 19.9 mV | short benches |
| core | dac | fast_cold | span_mv | at least 15 mV | met, 16.3 mV | short benches |
| core | dac | fast_hot_low | span_mv | at least 15 mV | met, 17.2 mV | short benches |
| core | dac | ffwcs_cold | span_mv | at least 15 mV | met, 15.5 mV | short benches |
| core | dac | ffwcs_hot | span_mv | at least 15 mV | met, 16 mV | short benches |
| core | dac | ffwcs_hot_high | span_mv | at least 15 mV | met, 16.1 mV | short benches |
| core | dac | ssbcs_cold | span_mv | at least 15 mV | met, 20.2 mV | short benches |
| core | dac | ssbcs_hot | span_mv | at least 15 mV | met, 21.6 mV | short benches |
| switches and latch | cal | slow | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.219 and -0.192 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow_hot | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, -0.380 and -0.013 mV (codes 32 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_cold | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.182 and +0.045 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_hot_low | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.267 and +0.083 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_cold | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.108 and +0.123 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.131 and +0.120 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot_high | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.130 and +0.093 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_cold | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, +0.291 and -0.271 mV (codes 31 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_hot | offset_after_mv, seeds 30001 and 30002 | -1 to +1 mV | met, -0.097 and +0.143 mV (codes 32 and 35) | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow_hot | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_cold | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_hot_low | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_cold | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot_high | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_cold | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_hot | cycles_to_done, seeds 30001 and 30002 | at most 400 | met, 387 and 387 | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow | strobe_gain, seeds 30001 and 30002 | reported | reported, 155 and 132 | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow_hot | strobe_gain, seeds 30001 and 30002 | reported | reported, 134 and 94.8 | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_cold | strobe_gain, seeds 30001 and 30002 | reported | reported, 245 and 247 | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_hot_low | strobe_gain, seeds 30001 and 30002 | reported | reported, 215 and 106 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_cold | strobe_gain, seeds 30001 and 30002 | reported | reported, 164 and 140 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot | strobe_gain, seeds 30001 and 30002 | reported | reported, 156 and 116 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot_high | strobe_gain, seeds 30001 and 30002 | reported | reported, 166 and 171 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_cold | strobe_gain, seeds 30001 and 30002 | reported | reported, 220 and 136 | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_hot | strobe_gain, seeds 30001 and 30002 | reported | reported, 163 and 77.6 | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.0031 and 0.0083 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | slow_hot | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.0088 and 0.0089 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_cold | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.024 and 0.027 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | fast_hot_low | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.04 and 0.33 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_cold | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.026 and 0.028 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.035 and 0.44 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | ffwcs_hot_high | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.016 and 0.018 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_cold | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.0035 and 0.012 nA | cal, seeds 30001 and 30002 |
| switches and latch | cal | ssbcs_hot | i_ssh_na, seeds 30001 and 30002 | reported | reported, 0.0077 and 0.011 nA | cal, seeds 30001 and 30002 |
| switches and latch | ac | slow | bw_khz | at least 150 kHz | met, 1019 kHz | short benches |
| switches and latch | ac | slow_hot | bw_khz | at least 150 kHz | met, 940 kHz | short benches |
| switches and latch | ac | fast_cold | bw_khz | at least 150 kHz | met, 1798 kHz | short benches |
| switches and latch | ac | fast_hot_low | bw_khz | at least 150 kHz | met, 1646 kHz | short benches |
| switches and latch | ac | ffwcs_cold | bw_khz | at least 150 kHz | met, 1088 kHz | short benches |
| switches and latch | ac | ffwcs_hot | bw_khz | at least 150 kHz | met, 1043 kHz | short benches |
| switches and latch | ac | ffwcs_hot_high | bw_khz | at least 150 kHz | met, 1073 kHz | short benches |
| switches and latch | ac | ssbcs_cold | bw_khz | at least 150 kHz | met, 1654 kHz | short benches |
| switches and latch | ac | ssbcs_hot | bw_khz | at least 150 kHz | met, 1432 kHz | short benches |
| switches and latch | ac | slow | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | slow_hot | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | fast_cold | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | fast_hot_low | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | ffwcs_cold | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | ffwcs_hot | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | ffwcs_hot_high | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | ssbcs_cold | peaking_db | at most 1 dB | met, 0 dB | short benches |
| switches and latch | ac | ssbcs_hot | peaking_db | at most 1 dB | met, 0 dB | short benches |

## Light during calibration

A photocurrent that is present during calibration shifts the trim. The plan estimated the shift as
Iph Rf / (1 + G), 0.1 to 0.17 mV per uA, where 1 + G is the gain from the follow-phase residual to
out at the strobe (the cal bench's strobe_gain).

benches/cal_light.sp is the cal bench with a source ilight beside the photodiode. The light is on
from the operating point and falls with a 100 ns edge at 396 us, which is 4.5 us after done
(391.5 us at every corner) and 7 us before the bench averages the offset from 403 to 408 us. Both
decks include the cal bench's body from benches/cal_body.inc, and benches/cal.sp keeps its title
line and includes. The decks that signoff flattened for cal at typ, seeds 30001 and 30002, are
byte-identical before and after that move, and so are all 20 figures that each run printed. The
light bench at 0 uA and typ gives the cal bench's figures exactly, so both draw the same mismatch.

The runs are these:
- cal before the move: `signoff sim signoff/manpd.toml cal --corner typ --samples 2 --seed 3 -j 2 --out build/crossings/cal_before_typ`.
- cal, dark at typ, after the move: `signoff sim signoff/manpd.toml cal --corner typ --samples 2 --seed 3 -j 2 --out build/crossings/cal_after_typ`.
  Both typ runs were made while signoff/manpd.toml still simulated the schematic core.
- cal, dark at slow and fast: `signoff sim signoff/crossings/crossings.toml cal --corner NAME --samples 2 --seed 3 -j 2 --out build/crossings/NAME/cal`.
- cal_light, 0.5 and 1 uA from the row: `signoff sim signoff/crossings/crossings.toml cal_light --corner NAME --samples 2 --seed 3 -j 1 --out build/crossings/NAME/light`.
- cal_light at 5 and 10 uA: the same with `--at light=5u` or `--at light=10u`, into
  build/crossings/NAME/light_5u and light_10u.
- cal_light at 0 uA: `signoff sim signoff/crossings/crossings.toml cal_light --corner typ --samples 2 --seed 3 --at light=0 -j 2 --out build/crossings/typ/light0`.

No code moved at 0.5 or 1 uA at any corner or seed, so the error there is zero. We added 5 and
10 uA to see the code move. The error is the offset after a calibration in the light, measured in
the dark after done, minus the same seed's offset after a dark calibration. The slope is the
least-squares line through the dark point over all four photocurrents. It was computed by hand in
a few lines of Python under build/crossings, not by a project script.

| Corner | Seed | Photocurrent | Code | Offset after | Error | Slope | Run |
|---|---|---|---|---|---|---|---|
| typ | 30001 | dark | 31 | +0.210 mV | reference | 0.000 mV/uA | cal (manpd.toml) |
| typ | 30001 | 0.5 uA | 31 | +0.210 mV | 0.000 mV | | cal_light |
| typ | 30001 | 1 uA | 31 | +0.210 mV | 0.000 mV | | cal_light |
| typ | 30001 | 5 uA | 31 | +0.210 mV | 0.000 mV | | cal_light at 5 uA |
| typ | 30001 | 10 uA | 31 | +0.210 mV | 0.000 mV | | cal_light at 10 uA |
| typ | 30002 | dark | 35 | -0.081 mV | reference | +0.044 mV/uA | cal (manpd.toml) |
| typ | 30002 | 0.5 uA | 35 | -0.081 mV | 0.000 mV | | cal_light |
| typ | 30002 | 1 uA | 35 | -0.081 mV | 0.000 mV | | cal_light |
| typ | 30002 | 5 uA | 35 | -0.081 mV | 0.000 mV | | cal_light at 5 uA |
| typ | 30002 | 10 uA | 34 | +0.476 mV | +0.556 mV | | cal_light at 10 uA |
| slow | 30001 | dark | 31 | +0.219 mV | reference | +0.049 mV/uA | cal |
| slow | 30001 | 0.5 uA | 31 | +0.219 mV | 0.000 mV | | cal_light |
| slow | 30001 | 1 uA | 31 | +0.219 mV | 0.000 mV | | cal_light |
| slow | 30001 | 5 uA | 31 | +0.219 mV | 0.000 mV | | cal_light at 5 uA |
| slow | 30001 | 10 uA | 30 | +0.836 mV | +0.616 mV | | cal_light at 10 uA |
| slow | 30002 | dark | 35 | -0.192 mV | reference | +0.070 mV/uA | cal |
| slow | 30002 | 0.5 uA | 35 | -0.192 mV | 0.000 mV | | cal_light |
| slow | 30002 | 1 uA | 35 | -0.192 mV | 0.000 mV | | cal_light |
| slow | 30002 | 5 uA | 34 | +0.398 mV | +0.590 mV | | cal_light at 5 uA |
| slow | 30002 | 10 uA | 34 | +0.398 mV | +0.590 mV | | cal_light at 10 uA |
| fast | 30001 | dark | 31 | +0.213 mV | reference | 0.000 mV/uA | cal |
| fast | 30001 | 0.5 uA | 31 | +0.213 mV | 0.000 mV | | cal_light |
| fast | 30001 | 1 uA | 31 | +0.213 mV | 0.000 mV | | cal_light |
| fast | 30001 | 5 uA | 31 | +0.213 mV | 0.000 mV | | cal_light at 5 uA |
| fast | 30001 | 10 uA | 31 | +0.213 mV | 0.000 mV | | cal_light at 10 uA |
| fast | 30002 | dark | 35 | -0.009 mV | reference | 0.000 mV/uA | cal |
| fast | 30002 | 0.5 uA | 35 | -0.009 mV | 0.000 mV | | cal_light |
| fast | 30002 | 1 uA | 35 | -0.009 mV | 0.000 mV | | cal_light |
| fast | 30002 | 5 uA | 35 | -0.009 mV | 0.000 mV | | cal_light at 5 uA |
| fast | 30002 | 10 uA | 35 | -0.009 mV | 0.000 mV | | cal_light at 10 uA |

Where the light moves the code, it lowers it by one and raises the offset after calibration by
about 0.57 mV. The slope of one seed therefore says mostly where its dark residual sits against the
decision threshold, and the two seeds give 0 to 0.070 mV per uA. The shift itself can be read without that step in the first
trial (code 32) of seed 30001, whose residual keeps out in its linear range at the first strobe:
- Per uA of light, out at the first strobe moves by -9.2, -13.5 and -5.2 mV at typ, slow and fast.
  Divided by that seed's dark strobe gain (190.5, 154.9 and 234.8), this is an input-referred shift
  of 0.048, 0.087 and 0.022 mV per uA.
- Iph Rf / (1 + G) with the same gain and the dc bench's Rf (24.9, 27.2 and 22.7 kOhm) gives 0.131,
  0.175 and 0.097 mV per uA. The measured shift is 0.37, 0.50 and 0.23 of that estimate.
- The estimate leaves out the OTA's finite DC gain A in the follow phase. There the light moves
  out down by Iph Rf, and the input (pd, joined to inn) moves up by 0.084, 0.090 and 0.075 mV per
  uA, which puts A at about 300 at all three corners. When the short phase opens the loop, that
  input step is removed and the OTA integrates it back with the same strobe gain. The shift is then
  Iph Rf (1 / (1 + G) - 1 / A), which gives 0.047, 0.086 and 0.021 mV per uA and matches the
  first-strobe figures.

These shifts fit the codes in the table. At fast, 10 uA moves the threshold by about 0.2 mV and no
code moves. At typ one seed moves by one code at 10 uA, and at slow both seeds move by one code,
at 5 and 10 uA. The offset stayed within the +-1 mV row up to 10 uA at every corner for both
seeds, the worst being +0.836 mV at slow, seed 30001. Two seeds cannot set the largest photocurrent for which the row holds over the
mismatch spread.

## Not run

- The crossings ran on the schematic only. signoff/manpd.toml now simulates the drawn core as
  extracted, and these crossings were not run on it.
- The short benches ran on the nominal sample. Only cal used mismatch, with two seeds.
- sf and fs MOS, tt MOS with either passive corner, and ss MOS at 1.32 V were not run.
- The light bench ran at typ, slow and fast, not at the crossings.

## 200 uA range

The range block (cells/range.spice) ran its shortest benches at the same eleven corners: dc_range,
ac_range, loop_range at 0 and 200 uA, stage_range for the two sinks at 200 uA and dac_range. The
25 kOhm benches loop, stage, dc, dac and ac ran again beside them, because the block now sits in
every deck with `range` low. signoff/crossings/crossings.toml lists the block as a cell and holds
the range's rows with the limits of its project rows, plus the 0.19 V output floor at 200 uA. Each
crossing ran as

```
signoff sim signoff/crossings/crossings.toml dc_range ac_range loop_range stage_range dac_range loop stage dc dac ac --corner NAME -j 2 --out build/crossings_range/NAME
```

on the schematic at commit 3e049ab, on 2026-12-25. The cal benches did not run at the crossings in
this round. Every figure met its limit at every crossing. The worst value of each row is this:

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| transimpedance_range (kOhm) | 2.2 to 2.8 | 2.241 and 2.788 | fast_cold, slow_hot |
| nonlinearity_range (%) | at most 0.5 | 0.080 | slow |
| output_full_scale_range (V) | at least 0.19 | 0.1926 | slow_hot |
| bandwidth_range (kHz) | at least 150 | 760 | slow_hot |
| peaking_range (dB) | at most 1 | 0.357 | fast |
| phase_margin_range at 0 and 200 uA (deg) | at least 60 | 85.5 | slow_hot |
| sink_range at 200 uA (uA) | at least 204 | 234.5 | slow |
| trim_span_range (mV) | at least 15 | 15.46 | ffwcs_cold |
| transimpedance (kOhm) | 22 to 28 | 22.24 and 27.68 | ssbcs_cold, ffwcs_hot_high |
| output_full_scale (V) | at least 0.19 | 0.1961 | ffwcs_hot_high |
| bandwidth (kHz) | at least 150 | 957 | slow_hot |
| phase_margin at 0 and 20 uA (deg) | at least 60 | 69.5 | fast_cold |
| m6_current at 20 uA (uA) | at least 4 | 4.58 | slow |
| trim_span (mV) | at least 15 | 15.46 | ffwcs_cold |

The thinnest margin of the range is the output at 200 uA at slow_hot, 2.6 mV above the floor,
where the branch is 2.788 kOhm. The trim span is the same in both ranges, because the dac bench closes
the OTA as a follower, where R2 carries no current. With the block in place and `range` low, M6 keeps
4.58 uA at slow and 20 uA as before, and the margin at slow and 20 uA is 69.9 deg against the
71.7 deg of the table above, so the block's parasitics take about 2 degrees there.

## Loop with the top's loads

Once the loop bench carried the latch's input network, S_in and the top's wire loads, and the ac
benches also ran at full scale, we ran loop, stage, ac, ac_range and loop_range once more at the
eight crossings (`signoff sim signoff/crossings/crossings.toml loop stage ac ac_range loop_range
--corner NAME -j 2`, schematic core, 2026-12-25 at commit 0e2e307). The 25 kOhm range held every
row:

| Crossing | Phase margin, 0 and 20 uA (deg) | M6 at 20 uA (uA) | Bandwidth (kHz) | Peaking (dB) |
|---|---|---|---|---|
| slow_hot | 76.6 | 16.1 | 957 | 0 |
| fast_cold | 67.7 | 13.5 | 1833 | 0.02 |
| fast_hot_low | 71.7 | 29.2 | 1675 | 0 |
| ffwcs_cold | 68.4 | 5.37 | 1110 | 0.02 |
| ffwcs_hot | 76.1 | 17.9 | 1060 | 0 |
| ffwcs_hot_high | 75.9 | 18.2 | 1091 | 0 |
| ssbcs_cold | 68.2 | 12.3 | 1688 | 0.01 |
| ssbcs_hot | 73.5 | 27.5 | 1459 | 0 |

The 200 uA range kept at least 85.3 deg of margin, but at full scale it peaked by 1.47 dB at
fast_cold, 1.48 dB at ffwcs_cold and 2.26 dB at ssbcs_cold. After the switched Miller capacitor on
M6b's gate (doc/failures.md) the three cold crossings gave 0 dB, with the range's margin at 85.6 deg
or more, and the 25 kOhm figures of the table did not move. The other five crossings were not rerun
after that change.
