import math

import numpy as np

DPI = 100
FIGURE_SIZE = (6, 4)
BAND_HZ = 150e3  # the top of the specification's band: the bandwidth row and the noise row's 1 to 150 kHz
DIGITAL = ("follow", "short", "strobe", "cmp", "done")  # the calibration plot's logic lines, bottom to top
STYLES = ("-", "--", "-.", ":", "-")  # one a corner, so that corners lying on each other stay apart
CODE_BITS = tuple(f"code{bit}" for bit in range(6))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7})
    return plt


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def corners(bench):
    """The corners of the model bench in the order datasheet.py read them."""
    return [corner for corner in bench if isinstance(bench[corner], dict) and "response" in bench[corner]]


# DC TRANSFER
def nonlinearity(current, out):
    """Deviation from the least-squares line, in % of the output swing over the sweep."""
    slope, intercept = np.polyfit(current, out, 1)
    swing = abs(out[-1] - out[0])
    if swing == 0:
        raise ValueError("the DC transfer has no swing")
    return (out - (slope * current + intercept)) / swing * 100


def plot_dc_transfer(bench, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, height_ratios=(3, 2))
    traces = [(f"transistors, {corner}", bench[corner]["transfer"], "-") for corner in corners(bench)]
    traces.append(("model, typ", bench["typ"]["model_transfer"], "--"))
    for label, (current, out), style in traces:
        top.plot(current * 1e6, out, style, label=label)
        bottom.plot(current * 1e6, nonlinearity(current, out), style, label=label)
    top.set_ylabel("out (V)")
    top.legend(loc="upper right")
    bottom.set_xlabel("photocurrent (uA)")
    bottom.set_ylabel("deviation (% of FS)")
    save(figure, path)


# TRANSIMPEDANCE
def response_figures(frequency, magnitude):
    """Low-frequency |Z|, -3 dB frequency (None if the sweep ends above it) and peaking in dB."""
    relative = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(relative <= -3)
    corner = None
    if below.size and below[0] > 0:
        k = below[0]
        # interpolate in log frequency between the two points about -3 dB
        fraction = (-3 - relative[k - 1]) / (relative[k] - relative[k - 1])
        corner = 10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1]))
    return magnitude[0], corner, max(0.0, float(relative.max()))


def plot_transimpedance(bench, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    lowest = -3
    for corner, style in zip(corners(bench), STYLES):
        frequency, magnitude = bench[corner]["response"]
        low, f3db, peaking = response_figures(frequency, magnitude)
        relative = 20 * np.log10(magnitude / low)
        edge = f"-3 dB at {f3db / 1e6:.2f} MHz" if f3db else "-3 dB above the sweep"
        line, = axes.semilogx(frequency, relative, style,
                              label=f"{corner}: {low / 1e3:.2f} kOhm ({20 * math.log10(low):.1f} dBOhm), "
                                    f"{edge}, peaking {peaking:.2f} dB")
        if f3db:
            axes.plot(f3db, -3, "o", color=line.get_color(), markersize=3)
        lowest = min(lowest, relative.min())
    axes.axhline(-3, color="tab:red", linestyle="--", linewidth=0.8, label="-3 dB")
    axes.axvline(BAND_HZ, color="grey", linestyle=":", label=f"{BAND_HZ / 1e3:g} kHz")
    axes.set_ylim(max(lowest, -20) - 1, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"|Z| relative to {frequency[0]:g} Hz (dB)")
    axes.set_title("Transimpedance from the 2 pF photodiode source to out, in the dark", fontsize=8)
    axes.legend(loc="lower left")
    save(figure, path)


# INPUT NOISE
def integrated_noise(frequency, density):
    """The rms input noise from the first frequency up to each frequency, in the density's unit
    times sqrt(Hz). The density squared is taken as a power of frequency between neighbouring
    points, which is how ngspice's .noise integrates inoise_total."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the noise density needs two columns of equal length, at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError("the noise density needs rising positive frequencies and positive densities")
    power = density ** 2
    steps = np.log(frequency[1:] / frequency[:-1])
    exponent = np.log(power[1:] / power[:-1]) / steps
    growth = np.where(np.abs(exponent + 1) < 1e-9, steps,
                      np.expm1((exponent + 1) * steps) / np.where(np.abs(exponent + 1) < 1e-9, 1, exponent + 1))
    pieces = power[:-1] * frequency[:-1] * growth
    return np.sqrt(np.concatenate([[0.0], np.cumsum(pieces)]))


def noise_up_to(frequency, density, stop):
    """The rms noise from the first frequency to stop; past the last point the last interval's
    power law goes on."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if stop <= frequency[-1]:
        inside = frequency < stop
        grid = np.append(frequency[inside], stop)
        return float(integrated_noise(grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))))[-1])
    slope = math.log(density[-1] / density[-2]) / math.log(frequency[-1] / frequency[-2])
    last = density[-1] * (stop / frequency[-1]) ** slope
    return float(integrated_noise(np.append(frequency, stop), np.append(density, last))[-1])


def plot_input_noise(bench, path, limit):
    """limit: the noise row's maximum in nA rms, over the band up to BAND_HZ."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True, height_ratios=(1, 1))
    for corner in corners(bench):
        frequency, density = bench[corner]["noise"]
        line, = top.loglog(frequency, density * 1e12, label=corner)
        total = integrated_noise(frequency, density) * 1e9
        at_band = noise_up_to(frequency, density, BAND_HZ) * 1e9
        bottom.semilogx(np.append(frequency, BAND_HZ), np.append(total, at_band), color=line.get_color(),
                        label=f"{corner}: {at_band:.2f} nA at {BAND_HZ / 1e3:g} kHz")
        bottom.plot(BAND_HZ, at_band, "o", color=line.get_color(), markersize=3)
    from matplotlib.ticker import ScalarFormatter
    top.yaxis.set_major_formatter(ScalarFormatter())
    top.yaxis.set_minor_formatter(ScalarFormatter())
    top.set_ylabel("density (pA/sqrt(Hz))")
    top.legend(loc="upper right")
    top.axvline(BAND_HZ, color="grey", linestyle=":")
    bottom.axvline(BAND_HZ, color="grey", linestyle=":", label=f"{BAND_HZ / 1e3:g} kHz")
    bottom.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"specification, {limit:g} nA")
    bottom.set_ylim(0, limit * 1.15)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel(f"integrated from {frequency[0] / 1e3:g} kHz (nA rms)")
    bottom.legend(loc="upper left")
    save(figure, path)


# CALIBRATION
def search_trials(trace, bits=6):
    """Each trial of the search from the trace: start and strobe times, the trial code, the latch
    decision at the strobe and the code the trial leaves. The trace must show the logic keeping
    the trial bit exactly when cmp is 1, and its last code must be the last trial's result."""
    time = trace["time"]
    level = max(float(np.max(trace[name])) for name in DIGITAL + CODE_BITS)
    if level <= 0:
        raise ValueError("the logic lines never rise")
    high = {name: trace[name] > level / 2 for name in DIGITAL + CODE_BITS}
    code = sum(high[name].astype(int) << bit for bit, name in enumerate(CODE_BITS))
    strobe = high["strobe"]
    rises = np.flatnonzero(~strobe[:-1] & strobe[1:]) + 1
    falls = np.flatnonzero(strobe[:-1] & ~strobe[1:]) + 1
    if len(rises) != bits or len(falls) != bits or np.any(falls < rises):
        raise ValueError(f"the trace has {len(rises)} strobes, a search of {bits} bits has {bits}")
    starts = np.flatnonzero(code != 0)
    if not starts.size:
        raise ValueError("the code never leaves 0, so no search ran")
    trials, start, expected = [], time[starts[0]], 1 << (bits - 1)
    for number, (rise, fall) in enumerate(zip(rises, falls)):
        bit = 1 << (bits - 1 - number)
        # The latch decides on the strobe's rising edge; the logic takes cmp at the strobe's end.
        last = fall - 1
        trial_code, decision = int(code[last]), bool(high["cmp"][last])
        if trial_code != expected:
            raise ValueError(f"trial {number + 1} runs at code {trial_code}, the search should try {expected}")
        result = trial_code if decision else trial_code - bit
        trials.append({"number": number + 1, "start": start, "strobe": time[rise], "end": time[fall],
                       "bit": bits - 1 - number, "code": trial_code, "cmp": int(decision), "result": result})
        start, expected = time[fall], result | (bit >> 1)
    if int(code[-1]) != trials[-1]["result"]:
        raise ValueError(f"the trace ends at code {int(code[-1])}, the last trial left {trials[-1]['result']}")
    return {"code": code, "trials": trials, "level": level}


def plot_calibration(trace, path):
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True, height_ratios=(3, 1.6, 1.4))
    search = trace["search"]
    time = trace["time"] * 1e6
    top.plot(time, trace["out"], linewidth=0.6, label="out")
    top.plot(time, trace["vref"], linewidth=0.8, label="vref")
    for trial in search["trials"]:
        if trial["number"] % 2 == 0:
            for axes in (top, middle, bottom):
                axes.axvspan(trial["start"] * 1e6, trial["end"] * 1e6, color="grey", alpha=0.12, linewidth=0)
        strobe = np.searchsorted(trace["time"], trial["strobe"])
        colour = "tab:green" if trial["cmp"] else "tab:red"
        top.plot(time[strobe], trace["out"][strobe], "o", color=colour, markersize=3.5)
        middle_of_trial = (trial["start"] + trial["end"]) / 2 * 1e6
        top.text(middle_of_trial, 1.02, f"trial {trial['number']}\ncode {trial['code']}\ncmp {trial['cmp']}, "
                 f"{'keep' if trial['cmp'] else 'drop'}", transform=top.get_xaxis_transform(),
                 ha="center", va="bottom", fontsize=6.5)
    top.plot([], [], "o", color="tab:green", markersize=3.5, label="out at the strobe, cmp 1")
    top.plot([], [], "o", color="tab:red", markersize=3.5, label="out at the strobe, cmp 0")
    top.set_ylabel("V")
    top.legend(loc="lower right", ncols=2)

    # The logic lines are stacked, each in its own lane.
    for lane, name in enumerate(DIGITAL):
        middle.plot(time, trace[name] / search["level"] * 0.7 + lane, linewidth=0.7)
    middle.set_yticks([lane + 0.35 for lane in range(len(DIGITAL))], DIGITAL)
    middle.set_ylim(-0.2, len(DIGITAL))
    middle.grid(False, axis="y")

    # The code is drawn from the trials, because the six lines do not switch at one instant and
    # their brief mixtures would read as codes.
    trials = search["trials"]
    edges = [trial["start"] * 1e6 for trial in trials] + [trials[-1]["end"] * 1e6, time[-1]]
    levels = [trial["code"] for trial in trials] + [int(search["code"][-1])] * 2
    bottom.step(edges, levels, where="post", linewidth=0.9, color="tab:purple", label="code tried")
    for trial in trials:
        bottom.plot(trial["end"] * 1e6, trial["result"], "D", color="black", markersize=2.5)
        bottom.annotate(str(trial["result"]), (trial["end"] * 1e6, trial["result"]), textcoords="offset points",
                        xytext=(-3, -3), ha="right", va="top", fontsize=6.5)
    bottom.plot([], [], "D", color="black", markersize=2.5, label="code kept by the trial")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    codes = levels + [trial["result"] for trial in trials]
    bottom.set_ylim(min(codes) - 7, max(codes) + 5)
    bottom.legend(loc="upper right", title=f"final code {int(search['code'][-1])}", title_fontsize=7)
    save(figure, path)
