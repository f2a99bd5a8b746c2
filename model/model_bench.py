import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The command-bench runner and the core's device roles live with the benches.
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

from command_bench import BenchError, inputs, kit_cell, simulate  # noqa: E402
from core_roles import NetlistError, core_roles  # noqa: E402
from stage_currents import StageError, current_sum  # noqa: E402
from model import fit  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "manpd.osdi")
TRIM_CODES = (0, 1, 2, 4, 8, 16, 32)
VREF = 0.75
C_PD_BENCH = 2e-12 + 15e-15   # photodiode and the pd wire load of the top
C_PD_LOOP = 2e-12             # photodiode alone in the loop circuit
ROUT = 1e3                    # the model's output resistance, not fitted
NORMAL = {"range_level": "0", "sweep": "0.5u 20u 0.25u", "ac_stop": "30meg"}
WIDE = {"range_level": "{vdd}", "sweep": "5u 200u 2.5u", "ac_stop": "100meg"}
LOOP_NORMAL = {"range_level": "0", "sweep": "0.5u 20u 0.5u", "full": "20u"}
LOOP_WIDE = {"range_level": "{vdd}", "sweep": "5u 200u 5u", "full": "200u"}

# CHANNEL DECK
# The same bench runs the transistors and the model. For the model, a subcircuit named manpd
# wraps the Verilog-A instance, so benches/normal_mode.inc places it unchanged.
CHANNEL = """{title}
{includes}
.param range_level = {range_level}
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
dc iph {sweep}
wrdata transfer.txt v(out)

* TRANSIMPEDANCE RESPONSE
ac dec 20 100 {ac_stop}
let zt = db(v(out))
let corner_level = zt[0] - 3
meas ac f3db when zt = corner_level fall = 1
let bw_khz = f3db / 1e3
echo "bw_khz = $&bw_khz"
wrdata response.txt mag(v(out))

* INPUT NOISE
* The fit takes the density at 20 points a decade. That sweep stops at 141 kHz, so the band's
* total comes from a second sweep in 100 Hz steps that ends on 150 kHz, as the noise bench's does.
noise v(out) iph dec 20 1k 150k 1
setplot previous
wrdata noise.txt inoise_spectrum
noise v(out) iph lin 1491 1k 150k 1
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
.param range_level = {range_level}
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
let loop = -v(inn_return) / v(inn)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_dark.txt loop_real loop_imag

dc iph {sweep}
let across = v(pd) - v(out)
let error = v(inp) - v(inn)
let level = v(out)
wrdata sweep.txt across error level

alterparam iph = {full}
reset
op
let out_full = v(out)
let i_sink = {sink}
let i_boost = abs(@n.xrange.xmb5.nsg13_lv_nmos[ids])
echo "out_full = $&out_full"
echo "i_sink = $&i_sink"
echo "i_boost = $&i_boost"
ac dec 10 10 30meg
let loop = -v(inn_return) / v(inn)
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


def channel_deck(title, includes, preamble, bias, vdd, setting=NORMAL):
    return CHANNEL.format(title=title, includes=includes, root=ROOT, preamble=preamble, bias=bias,
                          offsets=offset_steps(vdd), swing=swing_steps(vdd), vdd=vdd, **setting)


def loop_deck(header, netlist_path, sink, setting=LOOP_NORMAL):
    return LOOP.format(header=header, netlist=netlist_path, root=ROOT, sink=sink, **setting)


# FIT
def loop_fits(folder, resistance, out_full):
    """Broken-loop fits in the dark and at full scale, and the DC gain at the bottom of the swing."""
    fits = []
    for name in ("loop_dark.txt", "loop_full.txt"):
        freq, real, imag = columns(os.path.join(folder, name), 3)
        fits.append(fit.open_loop(freq, real + 1j * imag, resistance, C_PD_LOOP))
    dark, full = fits
    return dark, full, fit.gain_bottom(dark["gain"], full["gain"], VREF - out_full)


def fit_parameters(folder, figures, temperature_k, vdd):
    parameters = {}

    current, across, error, level = columns(os.path.join(folder, "sweep.txt"), 4)
    parameters.update(fit.resistor(across, current))
    rf = parameters["rf"]

    dark, full, gain_bottom = loop_fits(folder, rf, figures["out_full"])
    parameters.update(gain_top=dark["gain"], gbw=dark["gbw"], pole2=dark["pole2"], gain_bottom=gain_bottom)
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


def fit_range(folder, figures, parameters, temperature_k, vdd):
    """The 200 uA range's own parameters, on top of those of the 25 kOhm range."""
    wide = {}

    current, across, error, level = columns(os.path.join(folder, "sweep.txt"), 4)
    wide.update(fit.branch_resistor(across, current, parameters["rf"], parameters["rf_c1"], parameters["rf_c2"]))
    resistance = fit.parallel(parameters["rf"], wide["r2"])

    dark, full, gain_bottom = loop_fits(folder, resistance, figures["out_full"])
    wide.update(gain_top_range=dark["gain"], gbw_range=dark["gbw"], pole2_range=dark["pole2"],
                gain_bottom_range=gain_bottom)
    # The range's load terms take rout's drop (0.2 V at 200 uA) off the swing that the first stage
    # makes. The 25 kOhm fit leaves it in, unchanged, to hold its figures.
    load = fit.load_terms(current, error, level - VREF, wide["gain_top_range"], wide["gain_bottom_range"], ROUT)
    wide.update(load_r1_range=load["load_r1"], load_r2_range=load["load_r2"])

    # The model's sink stays on in the range, so boost is what the range adds to it.
    wide["boost"] = figures["i_sink"] + figures["i_boost"] - parameters["sink"]

    # Trim is searched again in the range, so only code 32's shift against the 25 kOhm fit is kept.
    follower = (figures["offset_code32"] + fit.DARK_CURRENT * resistance) * (1 + 1 / dark["gain"])
    wide["vos_range"] = follower - fit.code_offset(parameters, 32)

    freq, density = columns(os.path.join(folder, "noise.txt"), 2)
    wide.update(fit.stage2_noise(freq, density, resistance, parameters["cin"] + C_PD_BENCH, temperature_k,
                                 parameters["noise_white"], parameters["noise_corner"], dark["gain"], dark["gbw"]))

    wide["headroom_low_range"] = max(figures["out_low"], 0.0)
    wide["headroom_high_range"] = max(vdd - figures["out_high"], 0.0)
    wide["rout"] = ROUT
    return wide, {"loop_fit_rms_dark_range": dark["fit_rms"], "loop_fit_rms_full_range": full["fit_rms"]}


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
        transistors = os.path.join(folder, "transistors")
        transistors_range = os.path.join(transistors, "range")
        os.makedirs(transistors_range, exist_ok=True)
        sink = current_sum(core_roles(netlist), "sink")
        loop = simulate(loop_deck(header, netlist_path, sink), "loop", folder, ("ibias_ua", "out_full", "i_sink"))
        loop_range = simulate(loop_deck(header, netlist_path, sink, LOOP_WIDE), "loop", transistors_range,
                              ("ibias_ua", "out_full", "i_sink", "i_boost"))
        cells = os.path.join(transistors, "kit_cells.spice")
        with open(cells, "w") as handle:
            handle.write(kit_cell("sg13g2_buf_1", netlist))
        includes = "\n".join(f".include {path}" for path in
                             (header, netlist_path, cells, os.path.join(ROOT, "cells", "manpd.spice")))
        channel_figures = ("ibias_ua", "out_high", "out_low", "bw_khz", "in_rms_na", *offset_names())
        reference = simulate(channel_deck("Model fit, channel on transistors", includes, "", TRANSISTOR_BIAS, vdd),
                             "channel", transistors, channel_figures)
        reference_range = simulate(channel_deck("Model fit, channel on transistors, 200 uA range", includes, "",
                                                TRANSISTOR_BIAS, vdd, WIDE),
                                   "channel", transistors_range, channel_figures)

        # FIT
        for name in ("loop_dark.txt", "loop_full.txt", "sweep.txt"):
            os.replace(os.path.join(folder, name), os.path.join(transistors, name))
        parameters, quality = fit_parameters(transistors, {**reference, **loop}, temperature + 273.15, vdd)
        wide, quality_range = fit_range(transistors_range, {**reference_range, **loop_range}, parameters,
                                        temperature + 273.15, vdd)
        parameters.update(wide)
        quality.update(quality_range)
        card = os.path.join(folder, "channel.model")
        with open(card, "w") as handle:
            handle.write(model_card(parameters))
        with open(os.path.join(folder, "parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=1, sort_keys=True)

        # MODEL RUN
        modelled = os.path.join(folder, "model")
        modelled_range = os.path.join(modelled, "range")
        os.makedirs(modelled_range, exist_ok=True)
        includes = f".param vdd={vdd}\n.temp {temperature}\n" + WRAPPER.format(card=card)
        model = simulate(channel_deck("Model fit, channel as the Verilog-A model", includes, f"pre_osdi {OSDI}", "", vdd),
                         "channel", modelled, channel_figures[1:])
        model_range = simulate(channel_deck("Model fit, channel as the Verilog-A model, 200 uA range", includes,
                                            f"pre_osdi {OSDI}", "", vdd, WIDE),
                               "channel", modelled_range, channel_figures[1:])

        # COMPARISON
        current, out_reference = columns(os.path.join(transistors, "transfer.txt"), 2)
        current_model, out_model = columns(os.path.join(modelled, "transfer.txt"), 2)
        if not np.allclose(current, current_model):
            raise ModelError("the two DC sweeps differ in their currents")
        error = fit.dc_error_pct(current, out_model, out_reference)
        current_range, out_reference_range = columns(os.path.join(transistors_range, "transfer.txt"), 2)
        current_model_range, out_model_range = columns(os.path.join(modelled_range, "transfer.txt"), 2)
        if not np.allclose(current_range, current_model_range):
            raise ModelError("the two DC sweeps in the range differ in their currents")
        error_range = fit.dc_error_pct(current_range, out_model_range, out_reference_range)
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

    # 200 UA RANGE
    print(f"model_agreement_range = {error_range:.6g}")
    print(f"gain_kohm_range = {-np.polyfit(current_range, out_reference_range, 1)[0] / 1e3:.6g}")
    print(f"gain_kohm_range_model = {-np.polyfit(current_range, out_model_range, 1)[0] / 1e3:.6g}")
    print(f"nonlinearity_pct_range = {fit.nonlinearity_pct(current_range, out_reference_range):.6g}")
    print(f"nonlinearity_pct_range_model = {fit.nonlinearity_pct(current_range, out_model_range):.6g}")
    for name in ("bw_khz", "in_rms_na", "out_low", "out_high"):
        print(f"{name}_range = {reference_range[name]:.6g}")
        print(f"{name}_range_model = {model_range[name]:.6g}")
    print(f"offset_code32_mv_range = {reference_range['offset_code32'] * 1e3:.6g}")
    print(f"offset_code32_mv_range_model = {model_range['offset_code32'] * 1e3:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
