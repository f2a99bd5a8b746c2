import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from command_bench import BenchError, inputs, kit_cell, simulate  # noqa: E402
from core_roles import NetlistError, core_roles  # noqa: E402
from stage_currents import StageError, current_sum  # noqa: E402
from model import fit  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "manpd.osdi")
TRIM_CODES = (0, 1, 2, 4, 8, 16, 32)
VREF = 0.75
C_PD_BENCH = 2e-12 + 15e-15   # photodiode and the pd wire load of the top
C_PD_LOOP = 2e-12             # photodiode alone in the loop circuit

# CHANNEL DECK
# The same bench runs the transistors and the model. For the model, a subcircuit named manpd
# wraps the Verilog-A instance, so benches/normal_mode.inc places it unchanged.
CHANNEL = """{title}
{includes}
.param range_level = 0
.include {root}/benches/normal_mode.inc

iph cathode pd dc 0 ac 1
rhold pd vref 1e12
.option method=gear reltol=1e-4 sparse

.control
set wr_singlescale
{preamble}
op
{bias}
{offsets}
* OUTPUT SWING
* With the loop open and inn on vref, the offset at code 0 or 63 drives out to a limit. pd is
* held near vref through 10 MOhm, because a wiring with the OTA input on pd alone leaves that
* input floating and the operating point without a solution; 50 nA at most flows in Rf.
alter @vfollow[dc] = 0
alter @vshort[dc] = {vdd}
alter @rhold[resistance] = 10meg
{swing}
alter @rhold[resistance] = 1e12
alter @vfollow[dc] = {vdd}
alter @vshort[dc] = 0
alter @vcode0[dc] = 0
alter @vcode1[dc] = 0
alter @vcode2[dc] = 0
alter @vcode3[dc] = 0
alter @vcode4[dc] = 0
alter @vcode5[dc] = {vdd}
alter @vcal[dc] = 0

* DC TRANSFER
dc iph 0.5u 20u 0.25u
wrdata transfer.txt v(out)

* TRANSIMPEDANCE RESPONSE
ac dec 20 100 30meg
let zt = db(v(out))
let corner_level = zt[0] - 3
meas ac f3db when zt = corner_level fall = 1
let bw_khz = f3db / 1e3
echo "bw_khz = $&bw_khz"
wrdata response.txt mag(v(out))

* INPUT NOISE
noise v(out) iph dec 20 1k 150k 1
setplot previous
wrdata noise.txt inoise_spectrum
setplot next
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
"""

OFFSET_STEP = """alter @vcode0[dc] = {b0}
alter @vcode1[dc] = {b1}
alter @vcode2[dc] = {b2}
alter @vcode3[dc] = {b3}
alter @vcode4[dc] = {b4}
alter @vcode5[dc] = {b5}
alter @vcal[dc] = {cal}
op
let offset = v(out) - v(vref)
echo "{name} = $&offset"
"""

TRANSISTOR_BIAS = """let ibias_ua = (@n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.3
  echo "the reference is dead"
  quit 1
end"""

WRAPPER = """.subckt manpd vdd vss vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range
ndut vdd vss vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range channel
.ends
.include {card}"""

# LOOP DECK
# With the loop closed at DC every photocurrent flows through Rf, because the gate draws none,
# so the sweep gives Rf at each voltage across it.
LOOP = """Model fit, OTA loop and feedback resistor
.include {header}
.include {netlist}
.param iph = 0
.param range_level = 0
.include {root}/benches/loop_circuit.inc

.option method=gear reltol=1e-4
.control
set wr_singlescale
op
let ibias_ua = i(vibp) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.3
  echo "the reference is dead"
  quit 1
end
ac dec 10 10 30meg
let loop = -v(pd) / v(inn)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_dark.txt loop_real loop_imag

dc iph 0.5u 20u 0.5u
let across = v(pd) - v(out)
let error = v(inp) - v(inn)
let level = v(out)
wrdata sweep.txt across error level

alterparam iph = 20u
reset
op
let out_full = v(out)
let i_sink = {sink}
echo "out_full = $&out_full"
echo "i_sink = $&i_sink"
ac dec 10 10 30meg
let loop = -v(pd) / v(inn)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_full.txt loop_real loop_imag
.endc
.end
"""


class ModelError(Exception):
    pass


def columns(path, count):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    if not rows or any(len(row) != count or not _numeric(row) for row in rows):
        raise ModelError(f"{path} does not hold {count} numeric columns")
    return np.array(rows, dtype=float).T


def _numeric(row):
    try:
        [float(value) for value in row]
    except ValueError:
        return False
    return True


def offset_steps(vdd):
    steps = []
    for code in TRIM_CODES:
        bits = {f"b{bit}": vdd if (code >> bit) & 1 else 0 for bit in range(6)}
        steps.append(OFFSET_STEP.format(name=f"offset_code{code}", cal=0, **bits))
    bits = {f"b{bit}": 0 for bit in range(6)}
    steps.append(OFFSET_STEP.format(name="offset_centre", cal=vdd, **bits))
    return "".join(steps)


def swing_steps(vdd):
    high = OFFSET_STEP.format(name="out_high", cal=0, **{f"b{bit}": 0 for bit in range(6)})
    low = OFFSET_STEP.format(name="out_low", cal=0, **{f"b{bit}": vdd for bit in range(6)})
    return (high + low).replace("let offset = v(out) - v(vref)", "let offset = v(out)")


def offset_names():
    return [f"offset_code{code}" for code in TRIM_CODES] + ["offset_centre"]


def channel_deck(title, includes, preamble, bias, vdd):
    return CHANNEL.format(title=title, includes=includes, root=ROOT, preamble=preamble, bias=bias,
                          offsets=offset_steps(vdd), swing=swing_steps(vdd), vdd=vdd)


# FIT
def fit_parameters(folder, figures, temperature_k, vdd):
    parameters = {}

    current, across, error, level = columns(os.path.join(folder, "sweep.txt"), 4)
    parameters.update(fit.resistor(across, current))
    rf = parameters["rf"]

    freq, real, imag = columns(os.path.join(folder, "loop_dark.txt"), 3)
    dark = fit.open_loop(freq, real + 1j * imag, rf, C_PD_LOOP)
    freq, real, imag = columns(os.path.join(folder, "loop_full.txt"), 3)
    full = fit.open_loop(freq, real + 1j * imag, rf, C_PD_LOOP)
    parameters.update(gain_top=dark["gain"], gbw=dark["gbw"], pole2=dark["pole2"],
                      gain_bottom=fit.gain_bottom(dark["gain"], full["gain"], VREF - figures["out_full"]))
    parameters.update(fit.load_terms(current, error, level - VREF, parameters["gain_top"], parameters["gain_bottom"]))
    parameters["sink"] = figures["i_sink"]

    freq, magnitude = columns(os.path.join(folder, "response.txt"), 2)
    c_in = fit.input_capacitance(freq, magnitude, dark["gain"], dark["gbw"], dark["pole2"], rf)
    parameters["cin"] = max(c_in - C_PD_BENCH, 0.0)

    # Follower offsets carry the dark current through Rf and the loop's finite gain.
    dark_drop = fit.DARK_CURRENT * rf
    gain = dark["gain"]
    offsets = [(figures[f"offset_code{code}"] + dark_drop) * (1 + 1 / gain) for code in TRIM_CODES]
    parameters.update(fit.trim_weights(TRIM_CODES, offsets))
    parameters["trim_centre"] = (figures["offset_centre"] + dark_drop) * (1 + 1 / gain) - parameters["vos_zero"]

    freq, density = columns(os.path.join(folder, "noise.txt"), 2)
    parameters.update(fit.input_noise(freq, density, rf, c_in, temperature_k))

    parameters["headroom_low"] = max(figures["out_low"], 0.0)
    parameters["headroom_high"] = max(vdd - figures["out_high"], 0.0)
    return parameters, {"loop_fit_rms_dark": dark["fit_rms"], "loop_fit_rms_full": full["fit_rms"]}


def model_card(parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters.items()))
    return f".model channel manpd_channel {values}\n"


def main():
    try:
        header, netlist_path, netlist, folder = inputs()
        if not os.path.exists(OSDI):
            raise ModelError(f"{OSDI} is missing; run make first")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(vdd) or not np.isfinite(temperature):
            raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")

        # TRANSISTOR RUNS
        loop = simulate(LOOP.format(header=header, netlist=netlist_path, root=ROOT,
                                sink=current_sum(core_roles(netlist), "sink")),
                        "loop", folder, ("ibias_ua", "out_full", "i_sink"))
        transistors = os.path.join(folder, "transistors")
        os.makedirs(transistors, exist_ok=True)
        cells = os.path.join(transistors, "kit_cells.spice")
        with open(cells, "w") as handle:
            handle.write(kit_cell("sg13g2_buf_1", netlist))
        includes = "\n".join(f".include {path}" for path in
                             (header, netlist_path, cells, os.path.join(ROOT, "cells", "manpd.spice")))
        channel_figures = ("ibias_ua", "out_high", "out_low", "bw_khz", "in_rms_na", *offset_names())
        reference = simulate(channel_deck("Model fit, channel on transistors", includes, "", TRANSISTOR_BIAS, vdd),
                             "channel", transistors, channel_figures)

        # FIT
        for name in ("loop_dark.txt", "loop_full.txt", "sweep.txt"):
            os.replace(os.path.join(folder, name), os.path.join(transistors, name))
        parameters, quality = fit_parameters(transistors, {**reference, **loop}, temperature + 273.15, vdd)
        card = os.path.join(folder, "channel.model")
        with open(card, "w") as handle:
            handle.write(model_card(parameters))
        with open(os.path.join(folder, "parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=1, sort_keys=True)

        # MODEL RUN
        modelled = os.path.join(folder, "model")
        os.makedirs(modelled, exist_ok=True)
        includes = f".param vdd={vdd}\n.temp {temperature}\n" + WRAPPER.format(card=card)
        model = simulate(channel_deck("Model fit, channel as the Verilog-A model", includes, f"pre_osdi {OSDI}", "", vdd),
                         "channel", modelled, channel_figures[1:])

        # COMPARISON
        current, out_reference = columns(os.path.join(transistors, "transfer.txt"), 2)
        current_model, out_model = columns(os.path.join(modelled, "transfer.txt"), 2)
        if not np.allclose(current, current_model):
            raise ModelError("the two DC sweeps differ in their currents")
        error = fit.dc_error_pct(current, out_model, out_reference)
    except (BenchError, ModelError, NetlistError, StageError, fit.FitError) as failure:
        sys.exit(f"model_bench: {failure}")

    print(f"ibias_ua = {reference['ibias_ua']:.6g}")
    print(f"dc_error_pct = {error:.6g}")
    print(f"gain_kohm = {-np.polyfit(current, out_reference, 1)[0] / 1e3:.6g}")
    print(f"gain_kohm_model = {-np.polyfit(current, out_model, 1)[0] / 1e3:.6g}")
    print(f"nonlinearity_pct = {fit.nonlinearity_pct(current, out_reference):.6g}")
    print(f"nonlinearity_pct_model = {fit.nonlinearity_pct(current, out_model):.6g}")
    for name in ("bw_khz", "in_rms_na", "out_low", "out_high"):
        print(f"{name} = {reference[name]:.6g}")
        print(f"{name}_model = {model[name]:.6g}")
    print(f"offset_code32_mv = {reference['offset_code32'] * 1e3:.6g}")
    print(f"offset_code32_mv_model = {model['offset_code32'] * 1e3:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
