# Channel model

model/manpd.va is a Verilog-A model of the whole channel with the ports of the transistor-level
top (`manpd`), so a bench can place either. OpenVAF compiles it into build/model/manpd.osdi, and
ngspice loads it with `pre_osdi`. The model is continuous-time only. It carries the DC transfer
with its nonlinearity, the offset as a function of the trim code, the loop's poles, the output
swing and the input-referred noise.

## Equations

The OTA input error is

    error = V(vref, inn) + vos(code, cal) - load_r1 * I_out - load_r2 * I_out^2

with the trim offset of a binary DAC,

    vos(code, cal) = vos_zero + sum(trim_bit_i * code_i) + trim_centre * cal

where `I_out` is the current that `out` takes in (the photocurrent through Rf at DC). The load
terms stand for the shift of M6's gate as its current changes, referred to the input. At the
typical corner they make 1.4 mV of the 2.1 mV of input error at 20 uA, against 0.5 mV for the
finite voltage gain. A first fit with the voltage gain alone put the model's low-frequency
transimpedance at 25.04 kOhm against the transistors' 24.98 kOhm.

The first stage is written as

    V(stage1) / gain + dV(stage1)/dt / (2 pi gbw) = error
    gain = gain_top * (gain_bottom / gain_top) ^ (V(vref, out) / 0.5 V)

so the DC gain falls as `out` drops towards the sink while the unity-gain frequency holds. The
stage is clamped at +-2 V to avoid wind-up while the loop is open. A second pole `pole2` follows,
and `out` is driven towards `vref + V(stage2)` through `rout`, limited to `headroom_low` above
vss and `headroom_high` below vdd, with the sinking current limited to `sink`.

Rf runs from `out` to `pd` as `R = rf (1 + rf_c1 v + rf_c2 v^2)`, with v the voltage across it,
and carries its thermal noise. The OTA's noise is a voltage at the input,
`noise_white^2 (1 + noise_corner / f)`. S_in and S_sh are resistors of `switch_on` or `switch_off`,
set by `follow` and `short`. The latch is a continuous comparator of `out - vref`. That is enough
for the search, because `out` moves away from `vref` monotonically through the strobe cycle and
the logic takes `cmp` at the strobe's falling edge. The model does not use `strobe`.

## Fit

The model bench (model/model_bench.py, a command bench of signoff/manpd.toml) fits the model
at each corner from block runs of the same netlists that signoff simulates, the extracted core
among them, and then runs the transistors and the model through the same DC transfer.

| Parameter | Block run |
|---|---|
| rf, rf_c1, rf_c2 | Loop circuit (core and reference) closed at DC, photocurrent swept 0.5 to 20 uA. Every photocurrent flows through Rf, because the gate draws none. |
| gain_top, gain_bottom, gbw, pole2 | The same circuit, loop broken at the OTA gate, AC at 0 and 20 uA. The fit stops where the loop gain falls below 0.2, because past the crossing the broken loop shows feedforward that the model leaves out. |
| load_r1, load_r2 | The input error of the DC sweep above, less the share of the voltage gain |
| sink | The sink's current at 20 uA, found by connectivity in the extracted core |
| cin | The channel's transimpedance response, with the loop above |
| vos_zero, trim_bit0..5, trim_centre | Follower offsets of the channel at codes 0, 1, 2, 4, 8, 16 and 32, and with the centring unit on |
| headroom_low, headroom_high | The channel with the loop open and the input on vref, at codes 63 and 0 |
| noise_white, noise_corner | The channel's input current noise from .noise, 1 to 150 kHz, less the thermal noise of Rf |

The bench prints `dc_error_pct`, the largest difference of the two DC transfers over 0.5 to
20 uA in % of the transistors' full-scale swing, against the specification's 0.5 %. It also
prints the transimpedance, the nonlinearity, the bandwidth, the noise, the swing and the offset at
code 32 of both, for comparison. These are not rows. The same figures for the 200 uA range carry
the suffix `_range` (see below).

A binary-weighted DAC adds its groups' currents, so the six bit weights give every code's step,
and one sample's own steps load as six parameters.

## Linearity and trim residual

`make model CORNER=typ` fits the model at one corner, runs ten samples of the dac bench at the
same corner (seeds 90001 to 90010), and then runs model/model_sweep.py:

- The full DC sweep on the model, 0 to 20 uA in 0.05 uA steps, with the nonlinearity over 0.5 to
  20 uA as the dc bench defines it.
- The trim residual over 1,000 seeds. Each seed draws `vos_zero` and the six bit weights from
  normal distributions with the mean and sigma of the ten dac samples, each independently. The
  search runs as the logic does it, MSB first from code 32, and keeps a bit while the offset with
  the centring unit is above zero. The residual is the model's follower offset at the final
  code, with the 5 nA dark current through Rf.

It writes build/model/results.json, linearity.csv, residual.csv and trim_residual.png, which `make datasheet` copies into doc/.

## Results

`make model CORNER=typ` on 2026-12-26 at commit 0e0c08a, after the sign-off run of the same commit
(model fitted by the model bench at typ, ten dac samples on the extracted core with separate
fingers, 1,000 seeds from generator seed 1, 4 min 18 s on 6 cores):

| Figure | Value |
|---|---|
| Transimpedance, 0.5 to 20 uA | 24.955 kOhm |
| Nonlinearity, 0.05 uA steps | 0.024 % of full scale |
| LSB, mean of the ten dac samples | 0.568 mV |
| Raw offset at code 0, sigma of the ten dac samples | 0.89 mV |
| Final codes | 27 to 37 |
| Residual after trim, mean and sigma | -0.124 mV, 0.192 mV |
| Residual after trim, range | -0.426 to +1.294 mV |
| Seeds within +-1 mV (specification) | 999 of 1,000 |
| Seeds within +-0.5 mV (stretch) | 994 of 1,000 |

The residual is centred about 0.12 mV below zero by the dark current through Rf, and the seeds
spread over one LSB about that point. Every seed beyond +0.5 mV ends on code 31, below the major
carry. The sweep draws each bit weight from its own normal distribution, with the sigma of the ten
dac samples, and with the separate fingers the MSB's sigma is 0.35 mV, 0.61 LSB. Seed 196 drew a
carry 2.3 LSB long and ended at +1.29 mV, outside the specification's +-1 mV. The sampled carries
of the transistor-level dac bench stay within 0.34 LSB of the mean step (ten samples here, fifteen
in the sign-off run), and the draws of the sweep are independent where the real bits share the
ibz diode, so this tail is likely wider than the circuit's. We have not run enough transistor
samples to show that. The run before, of 2026-12-25 at commit 1511e94 on the merged extraction,
gave -0.425 to +0.332 mV with every seed within +-0.5 mV. The model carries no latch offset and no
switch charge, which the transistor-level cal bench includes, so the residual here is the search's
and the DAC's share alone.

The model bench's own comparison in the sign-off run of the clean-clone CI at commit 1511e94
(`signoff run signoff/manpd.toml`, extracted core, 2026-12-25):

| Figure | typ | slow | fast |
|---|---|---|---|
| DC error, % of full scale | 0.0032 | 0.0072 | 0.0035 |
| Transimpedance, transistors and model (kOhm) | 24.956, 24.955 | 27.234, 27.231 | 22.725, 22.724 |
| Nonlinearity, transistors and model (%) | 0.026, 0.024 | 0.065, 0.055 | 0.014, 0.012 |
| Bandwidth, transistors and model (kHz) | 1468, 1429 | 1130, 1134 | 1888, 1839 |
| Input noise, transistors and model (nA rms) | 0.901, 0.898 | 0.818, 0.813 | 1.018, 1.018 |

## 200 uA range

With `range` high, the range cell places R2 (rppd with its PMOS switch at the pd end) in parallel
with Rf, adds the boost sink at `out`, and joins M6b to M6's gate. The model follows with a
level `wide` taken from `V(range)` like the other logic inputs, and each range parameter enters as

    x_now = x + wide * (x_range - x)

With `range` low, `wide` is exactly zero, so the 25 kOhm range computes the same numbers as before
the range was added. We checked this by comparing the model's transfer, response and noise files
at all three corners against a run without the range, and they are identical.

In the range the model adds:

- R2 from `out` to `pd` as `R2 = r2 (1 + r2_c1 v + r2_c2 v^2)`, with its thermal noise.
- `boost` to the sink limit, which becomes `sink + boost`.
- `vos_range` to the code offset. Only the shift at code 32 is fitted, and the bit weights are
  shared, so the model does not show how a code held across a range change moves the offset.
  benches/range_hold.sp measures that on the transistors.
- Its own load terms, `load_r1_range` and `load_r2_range`. M6 and M6b share the output current,
  so the gate moves about ten times less per ampere than in the 25 kOhm range.
- Its own `gain_top_range`, `gain_bottom_range`, `gbw_range` and `pole2_range`, because M6b's
  gate loads the first stage.
- `headroom_low_range` and `headroom_high_range`.
- `noise_stage2`, a white voltage at the second stage's input. The boost mirrors the reference's
  current into `out`, and its noise reaches the input through the first stage's gain, so it rises
  with frequency. It makes 40 % of the range's input noise power at typ.

| Parameter | Block run |
|---|---|
| r2, r2_c1, r2_c2 | Loop circuit with `range_level = vdd`, photocurrent swept 5 to 200 uA. Rf's current, from the 25 kOhm fit, is taken off before the fit. |
| gain_top_range, gain_bottom_range, gbw_range, pole2_range | The same circuit, loop broken at the OTA gate, AC at 0 and 200 uA, with Rf parallel R2 as the feedback |
| load_r1_range, load_r2_range | The input error of the range's sweep, less the voltage gain's share and less the drop of `rout` (1 kOhm, 0.2 V at 200 uA) that the first stage makes up |
| boost | Main sink plus boost sink at 200 uA, less `sink` |
| vos_range | Follower offset of the channel in the range at code 32, less the 25 kOhm fit's code offset at 32 |
| headroom_low_range, headroom_high_range | The channel in the range with the loop open, at codes 63 and 0 |
| noise_stage2 | The channel's input current noise in the range, 1 to 150 kHz, less R2, Rf and the OTA's input noise of the 25 kOhm fit |

In the 25 kOhm fit the load terms take no account of `rout`. At 20 uA it drops 20 mV, which is
at most 30 uV at the input. That fit was kept unchanged to hold its figures.

The bench runs the range's loop circuit and one more channel deck on each side (the DC transfer
over 5 to 200 uA, the AC response to 100 MHz, the noise and the swing). This adds about 25 s to
each corner. It prints `model_agreement_range`, the largest DC difference in % of the range's
full-scale swing, and the transistor and model values of the transimpedance, nonlinearity,
bandwidth, input noise, swing and offset at code 32, each with the suffix `_range` or
`_range_model`. None of these is a row.

Fitted values and the comparison come from the same sign-off run (commit 1511e94):

| Parameter | typ | slow | fast |
|---|---|---|---|
| r2 (Ohm) | 2803 | 3073 | 2542 |
| r2_c1 (1/V), r2_c2 (1/V^2) | 5.1e-4, -5.3e-4 | 8.0e-4, -5.5e-4 | 1.5e-3, -2.4e-3 |
| boost (uA) | 302.4 | 209.9 | 436.5 |
| vos_range (uV) | -83 | +3 | -104 |
| load_r1_range (Ohm), load_r2_range (Ohm/A) | -5.90, 2064 | -7.31, 24146 | -5.63, 3714 |
| gain_top_range, gain_bottom_range | 1538, 646 | 1514, 350 | 1503, 690 |
| gbw_range (MHz) | 0.928 | 0.769 | 1.125 |
| noise_stage2 (nV/sqrt(Hz)) | 540 | 468 | 628 |

Model against transistors in the same run:

| Figure | typ | slow | fast |
|---|---|---|---|
| DC error, % of full scale | 0.0029 | 0.0137 | 0.0038 |
| Transimpedance, transistors and model (kOhm) | 2.5103, 2.5103 | 2.7494, 2.7494 | 2.2781, 2.2781 |
| Nonlinearity, transistors and model (%) | 0.027, 0.025 | 0.080, 0.091 | 0.016, 0.019 |
| Bandwidth, transistors and model (kHz) | 1141, 1203 | 878, 951 | 1731, 1731 |
| Input noise, transistors and model (nA rms) | 11.01, 11.04 | 10.18, 10.21 | 12.15, 12.18 |
| Low swing, transistors and model (mV) | 0.02, 0.10 | 0.02, 0.10 | 0.43, 0.51 |
| High swing, transistors and model (V) | 1.1757, 1.1756 | 1.0569, 1.0569 | 1.2897, 1.2896 |
| Offset at code 32, transistors and model (mV) | -0.199, -0.199 | -0.156, -0.156 | -0.291, -0.291 |

The model's bandwidth in the range is 5 % high at typ and 8 % high at slow. Above the crossing,
the transistors' response dips and then rises again to about the low-frequency level near
7 MHz. The two-pole model does not reproduce this, and the loop fit stops before that region.
We take it for feedforward around the OTA, probably through M6b, but have not traced it.
