"""Prints the range-change figures of every sample and direction that `make range-change` ran."""
import pathlib
import re
import sys

import cal_report

FIGURES = [
    ("code_before", "code", "{:.0f}"),
    ("code_after", "held", "{:.0f}"),
    ("done_held", "done held", "{:.0f}"),
    ("offset_first_mv", "offset before (mV)", "{:+.3f}"),
    ("settle_us", "settling (us)", "{:.2f}"),
    ("cycles_after_change", "cycles", "{:.0f}"),
    ("offset_after_mv", "offset after (mV)", "{:+.3f}"),
]
DIRECTIONS = {1: "up", -1: "down"}
STOP = re.compile(r"timestep too small|fatal error|aborted", re.IGNORECASE)
FOLDER = re.compile(r"direction_(-?1)(?:\.0)?_sample_(\d+)$")
OFFSET_LIMIT_MV = 1.0
CYCLE_LIMIT = 400


def stop_reason(log_path):
    try:
        text = pathlib.Path(log_path).read_text(errors="replace")
    except OSError:
        return "no log"
    for line in text.splitlines():
        if STOP.search(line):
            return line.strip()
    return "no figures"


def runs(run_folder):
    found = []
    for path in sorted(pathlib.Path(run_folder).iterdir()):
        match = FOLDER.search(path.name)
        if match and path.is_dir():
            found.append((int(match.group(2)), int(match.group(1)), path / "run.log"))
    if not found:
        raise ValueError(f"{run_folder}: no run with a direction and a sample was found")
    return sorted(found, key=lambda run: (run[0], -run[1]))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: range_change_report.py RUN_FOLDER")
    try:
        found = runs(argv[1])
    except (OSError, ValueError) as error:
        raise SystemExit(f"make range-change: {error}")

    print(f"{'sample':>7s} {'direction':>9s} " + " ".join(f"{label:>18s}" for _, label, _ in FIGURES))
    misses = 0
    for seed, direction, log_path in found:
        # A run that stopped is a miss, and the table goes on with the others.
        try:
            values = cal_report.read_figures(log_path, FIGURES)
        except (OSError, ValueError):
            misses += 1
            print(f"{seed:7d} {DIRECTIONS[direction]:>9s}  STOPPED, {stop_reason(log_path)}")
            continue
        cells = " ".join(f"{form.format(values[name]):>18s}" for name, _, form in FIGURES)
        missed = (abs(values["offset_after_mv"]) > OFFSET_LIMIT_MV or values["cycles_after_change"] > CYCLE_LIMIT
                  or values["done_held"] != 1 or values["code_after"] != values["code_before"])
        misses += missed
        print(f"{seed:7d} {DIRECTIONS[direction]:>9s} {cells}" + ("  MISS" if missed else ""))
    print(f"runs = {len(found)}")
    print(f"misses = {misses}")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
