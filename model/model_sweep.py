import argparse
import csv
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import fit  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "manpd.osdi")
OUTPUT = os.path.join(ROOT, "build", "model")
PICTURE = os.path.join(OUTPUT, "trim_residual.png")
TRIM_NAMES = ["vos_zero"] + [f"trim_bit{bit}" for bit in range(6)]

SWEEP = """Model linearity sweep
.param vdd={vdd}
.temp {temperature}
.subckt manpd vdd vss vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range
ndut vdd vss vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range channel
.ends
.include {card}
.param range_level = 0
.include {root}/benches/normal_mode.inc
iph cathode pd 0
.control
pre_osdi {osdi}
set wr_singlescale
dc iph 0 20u 0.05u
wrdata {data} v(out)
.endc
.end
"""


class SweepError(Exception):
    pass


# BLOCK RUNS
def fitted(folder):
    paths = glob.glob(os.path.join(folder, "spec", "model", "*", "parameters.json"))
    if len(paths) != 1:
        raise SweepError(f"expected one model fit under {folder}, found {len(paths)}")
    with open(paths[0]) as handle:
        parameters = json.load(handle)
    missing = [name for name in TRIM_NAMES + ["rf", "gain_top", "trim_centre"] if name not in parameters]
    if missing:
        raise SweepError(f"{paths[0]} has no {', '.join(missing)}")
    return parameters, os.path.abspath(os.path.join(os.path.dirname(paths[0]), "channel.model"))


def conditions(header):
    """Supply and temperature of the corner, as signoff wrote them for the fit."""
    with open(header) as handle:
        text = handle.read()
    vdd = re.search(r"^\.param vdd\s*=\s*(\S+)", text, re.MULTILINE)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not vdd or not temperature:
        raise SweepError(f"{header} names no supply or temperature")
    return float(vdd.group(1)), float(temperature.group(1))


def dac_offsets(path):
    """The 64 follower offsets that the dac bench printed, in volts."""
    values = {}
    with open(path) as handle:
        for line in handle:
            # ngspice prints the index, the plot's time scale and the value; only the
            # first 64 rows hold a value.
            match = re.match(r"^\s*(\d+)\s+\S+\s+(\S+)\s*$", line)
            if match and int(match.group(1)) < 64:
                values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(64)):
        raise SweepError(f"{path} does not hold the offsets of all 64 codes")
    return np.array([values[code] for code in range(64)])


def trim_spread(folder):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "dac", "*_sample_*", "dac_offsets.txt")))
    if len(paths) < 5:
        raise SweepError(f"{len(paths)} dac samples under {folder}, at least 5 needed")
    samples = []
    for path in paths:
        weights = fit.trim_weights(np.arange(64), dac_offsets(path))
        samples.append([weights[name] for name in TRIM_NAMES])
    samples = np.array(samples)
    return samples.mean(axis=0), samples.std(axis=0, ddof=1), len(paths)


# SEARCH
def search(parameters):
    """Six trials from bit 5 down; a bit is kept while out stays above vref with the centring unit in."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if fit.code_offset(parameters, trial, cal=True) > 0:
            code = trial
    return code


def residual(parameters, code):
    gain = parameters["gain_top"]
    return fit.code_offset(parameters, code) * gain / (1 + gain) - fit.DARK_CURRENT * parameters["rf"]


def seeds(parameters, mean, sigma, count, seed):
    generator = np.random.default_rng(seed)
    rows = []
    for index in range(count):
        drawn = dict(parameters)
        drawn.update(zip(TRIM_NAMES, generator.normal(mean, sigma)))
        code = search(drawn)
        rows.append((index + 1, code, residual(drawn, code)))
    return rows


# LINEARITY
def linearity(card, vdd, temperature):
    deck = os.path.join(OUTPUT, "linearity.sp")
    data = os.path.join(OUTPUT, "linearity.txt")
    with open(deck, "w") as handle:
        handle.write(SWEEP.format(vdd=vdd, temperature=temperature, card=card, root=ROOT, osdi=OSDI, data=data))
    result = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data):
        raise SweepError(f"ngspice failed on {deck}: {result.stderr.strip()[-300:]}")
    current, out = np.loadtxt(data, unpack=True)
    band = (current >= 0.5e-6 - 1e-12) & (current <= 20e-6 + 1e-12)
    slope, intercept = np.polyfit(current[band], out[band], 1)
    deviation = (out - (slope * current + intercept)) / fit.full_scale(current[band], out[band]) * 100
    return current, out, deviation, fit.nonlinearity_pct(current[band], out[band]), -slope


def histogram(rows, lsb_mv, centre_mv, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [row[2] * 1e3 for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.9), dpi=100)
    axes.hist(values, bins=40, color="tab:blue")
    for index, edge in enumerate((centre_mv - lsb_mv / 2, centre_mv + lsb_mv / 2)):
        axes.axvline(edge, color="gray", linestyle="--", linewidth=1,
                     label="half an LSB about the dark-current offset" if index == 0 else None)
    for index, edge in enumerate((-1, 1)):
        axes.axvline(edge, color="tab:red", linewidth=1, label="specification" if index == 0 else None)
    axes.set_xlabel("offset after trim (mV)")
    axes.set_ylabel("seeds")
    axes.set_title(f"Trim residual, model at {corner}, {len(rows)} seeds")

    # legend below the axes, clear of the bars wherever they fall
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncols=2, fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Linearity sweep and trim residual on the fitted model")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fit", required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--dac", required=True, help="signoff sim folder of the dac bench with mismatch")
    parser.add_argument("--seeds", type=int, default=1000)
    arguments = parser.parse_args()
    if arguments.seeds < 1:
        parser.error("--seeds must be at least 1")

    try:
        if not os.path.exists(OSDI):
            raise SweepError(f"{OSDI} is missing; run make first")
        os.makedirs(OUTPUT, exist_ok=True)
        parameters, card = fitted(arguments.fit)
        vdd, temperature = conditions(os.path.join(os.path.dirname(card), "header.spice"))
        mean, sigma, samples = trim_spread(arguments.dac)
        current, out, deviation, nonlinearity, gain = linearity(card, vdd, temperature)
        rows = seeds(parameters, mean, sigma, arguments.seeds, seed=1)
    except (SweepError, fit.FitError, OSError, ValueError) as error:
        sys.exit(f"model_sweep: {error}")

    lsb_mv = abs(mean[1]) * 1e3
    residuals = np.array([row[2] for row in rows]) * 1e3
    worst = float(residuals[np.argmax(np.abs(residuals))])
    within = int(np.count_nonzero(np.abs(residuals) <= 1.0))

    with open(os.path.join(OUTPUT, "linearity.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["current_ua", "out_v", "deviation_pct"])
        writer.writerows(zip(np.round(current * 1e6, 4), out, deviation))
    with open(os.path.join(OUTPUT, "residual.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "code", "residual_mv"])
        writer.writerows((seed, code, f"{value * 1e3:.5f}") for seed, code, value in rows)
    results = {
        "corner": arguments.corner,
        "seeds": len(rows),
        "nonlinearity_pct": nonlinearity,
        "gain_kohm": gain / 1e3,
        "worst_residual_mv": worst,
        "residual_mean_mv": float(residuals.mean()),
        "residual_sigma_mv": float(residuals.std(ddof=1)),
        "residual_within_1mv": within,
        "residual_within_half_mv": int(np.count_nonzero(np.abs(residuals) <= 0.5)),
        "lsb_mv": lsb_mv,
        "dac_samples": samples,
        "trim_mean": dict(zip(TRIM_NAMES, mean.tolist())),
        "trim_sigma": dict(zip(TRIM_NAMES, sigma.tolist())),
        "parameters": parameters,
        "run": f"make model CORNER={arguments.corner}: model fitted by the model bench at {arguments.corner}, "
               f"trim drawn from {samples} dac bench samples, {len(rows)} seeds from generator seed 1",
    }
    with open(os.path.join(OUTPUT, "results.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    histogram(rows, lsb_mv, -fit.DARK_CURRENT * parameters["rf"] * 1e3, arguments.corner)

    print(f"corner: {arguments.corner}")
    print(f"linearity, 0.5 to 20 uA in 0.05 uA steps: {gain / 1e3:.3f} kOhm, nonlinearity {nonlinearity:.4f} % of full scale")
    print(f"trim: {samples} dac bench samples, LSB {lsb_mv:.3f} mV, raw offset at code 32 "
          f"{(mean[0] + mean[6]) * 1e3:+.2f} mV mean")
    print(f"residual over {len(rows)} seeds: mean {residuals.mean():+.3f} mV, sigma {residuals.std(ddof=1):.3f} mV, "
          f"worst {worst:+.3f} mV, {within} within +-1 mV")
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}/results.json, linearity.csv, residual.csv and "
          f"{os.path.relpath(PICTURE, ROOT)}")


if __name__ == "__main__":
    main()
