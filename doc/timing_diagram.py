"""Timing diagram of the calibration logic, from an Icarus run of rtl/manpd_cal.sv."""
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANES = ("rst_n", "running", "range", "cal", "follow", "short", "strobe", "done")
FIELDS = ("time", "edge", "rst_n", "range", "running", "code", "cal", "follow", "short", "strobe", "done")
EVENTS = ("done", "range_rise", "clock_stop", "clock_start", "held", "restart_change", "restart_done")


class TimingError(Exception):
    pass


# SIMULATION
def simulate(root=ROOT):
    """The trace and the edge counts of the events the testbench prints."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not on PATH; the timing diagram needs Icarus Verilog")
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / "timing_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(root / "doc" / "timing_tb.sv"),
                                str(root / "rtl" / "manpd_cal.sv")], capture_output=True, text=True)
        if build.returncode:
            raise TimingError(f"iverilog failed on the timing testbench: {build.stderr.strip()}")
        output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True).stdout
    return parse(output)


def parse(output):
    trace, events = [], {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["trace"]:
            values = [float(words[1]) / 1e3, *(int(word) for word in words[2:])]
            if len(values) != len(FIELDS):
                raise TimingError(f"the timing testbench printed '{line}'")
            trace.append(dict(zip(FIELDS, values)))
        elif words[:1] == ["event"]:
            events[words[1]] = {"edge": int(words[2]), **{key: int(value) for key, value in zip(words[3::2], words[4::2])}}
    missing = [name for name in EVENTS if name not in events]
    if not trace or missing:
        raise TimingError(f"the timing testbench gave no trace or no event {', '.join(missing)}")
    return {"trace": trace, "events": events, **cycles(trace, events)}


def cycles(trace, events):
    """Edges from the reset release at which the first trial's phases begin, and the cycle counts."""
    second = next(row["time"] for row in trace if row["rst_n"] == 0 and row["time"] > 10)
    first = [row for row in trace if row["rst_n"] and row["time"] < second]

    def edge_of(name, level=1):
        return next(row["edge"] for row in first if row[name] == level)

    short = edge_of("short")
    strobe = edge_of("strobe")
    decision = next(row["edge"] for row in first if row["edge"] > strobe and row["strobe"] == 0)
    codes = [row["code"] for row in first]
    held = events["held"]
    if held.get("done") != 1 or held.get("code") != codes[-1]:
        raise TimingError(f"the logic did not hold code {codes[-1]} and done through the range change with the "
                          f"clock stopped (code {held.get('code')}, done {held.get('done')})")
    return {"cycles": {
        "stop_after_done": events["clock_stop"]["edge"] - events["done"]["edge"],
        "follow_starts": short - 32, "short": short, "strobe": strobe, "decision": decision,
        "trial": decision - (short - 32), "follow": 32, "short_cycles": decision - short, "done": events["done"]["edge"],
        "restart_to_done": events["restart_done"]["edge"] - events["restart_change"]["edge"],
        "final_code": codes[-1],
    }}


# DRAWING
def draw(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace, events, counts = run["trace"], run["events"], run["cycles"]
    end = next(row["time"] for row in trace if row["rst_n"] == 0 and row["time"] > 10) - 0.5
    rows = [row for row in trace if row["time"] <= end]
    figure, (whole, trial) = plt.subplots(2, 1, figsize=(7.5, 6), height_ratios=(1, 1))
    for axes, stop in ((whole, end), (trial, 75)):
        for lane, name in enumerate(reversed(LANES)):
            times = [row["time"] for row in rows] + [stop]
            levels = [row[name] for row in rows] + [rows[-1][name]]
            axes.step(times, [lane + 0.7 * level for level in levels], where="post", linewidth=1)
        axes.set_yticks([lane + 0.35 for lane in range(len(LANES))])
        axes.set_yticklabels(["clock runs" if name == "running" else name for name in reversed(LANES)], fontsize=7)
        axes.set_xlim(0, stop)
        axes.set_ylim(-0.9, len(LANES) + 0.3)
        axes.grid(axis="x", alpha=0.3)
        axes.tick_params(axis="x", labelsize=7)
        last = None
        for row in rows:
            if row["code"] != last and row["time"] < stop:
                axes.text(row["time"] + stop / 300, -0.6, str(row["code"]), fontsize=6)
                last = row["code"]
        axes.text(0, -0.6, "code", fontsize=6, ha="right")

    release = 5.0
    at = {name: release + events[name]["edge"] - 0.5 for name in ("done", "range_rise", "clock_stop")}
    whole.set_title(f"Power-up at 1 MHz: six trials of {counts['trial']} cycles, done at edge {counts['done']}, "
                    "range changes after done", fontsize=8)
    whole.text(at["done"], len(LANES) - 0.2, f"done, edge {counts['done']} ", fontsize=6, ha="right")
    whole.text(at["range_rise"], -0.6, "range rises, code held", fontsize=6, ha="right")
    whole.text(at["clock_stop"], len(LANES) - 0.2, " clock stopped,\n range falls", fontsize=6, ha="left", va="top")
    whole.set_xlabel("time (us), reset released at 5 us", fontsize=7)

    trial.set_title(f"First trial: follow {counts['follow']} cycles, short {counts['short_cycles']} cycles with the "
                    f"strobe in the last, code set at edge {counts['decision']}", fontsize=8)
    marks = (("release", 0, "right"), ("sync", counts["follow_starts"], "left"), ("short", counts["short"], "center"),
             ("strobe", counts["strobe"], "right"), ("code", counts["decision"], "left"))
    for name, edge, align in marks:
        time = release + max(edge - 0.5, 0)
        trial.axvline(time, color="grey", linestyle=":", linewidth=0.8)
        trial.text(time, len(LANES) - 0.2, f" {name}, edge {edge} ", fontsize=6, ha=align)
    trial.set_xlabel("time (us), rising edges counted from the reset release", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    path = pathlib.Path(argv[0] if argv else ROOT / "doc" / "timing_diagram.png")
    try:
        run = simulate()
    except TimingError as error:
        sys.exit(f"timing_diagram.py: {error}")
    draw(run, path)
    print(f"timing_diagram: wrote {path}; {run['cycles']}")


if __name__ == "__main__":
    main(sys.argv[1:])
