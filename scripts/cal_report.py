"""Prints the calibration figures of the first mismatch sample that `make cal` ran."""
import pathlib
import re
import sys

FIGURES = [
    ("code", "trim code", ""),
    ("offset_before_mv", "offset before trim", "mV"),
    ("offset_after_mv", "offset after trim", "mV"),
    ("cycles_to_done", "cycles to done", ""),
]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(log_path, wanted=None):
    wanted = FIGURES if wanted is None else wanted
    figures = {}
    for line in pathlib.Path(log_path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    values = {}
    for name, _, _ in wanted:
        if name not in figures:
            raise ValueError(f"{log_path}: the run printed no {name}")
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise ValueError(f"{log_path}: {name} = {figures[name]} is not a number") from None
    return values


def first_sample(run_folder):
    samples = []
    for path in pathlib.Path(run_folder).glob("typ_sample_*"):
        suffix = path.name.rsplit("_", 1)[1]
        if suffix.isdigit():
            samples.append((int(suffix), path))
    if not samples:
        raise ValueError(f"{run_folder}: no typ_sample_* run was found")
    seed, path = min(samples)
    return seed, path / "run.log"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: cal_report.py RUN_FOLDER")
    try:
        seed, log_path = first_sample(argv[1])
        values = read_figures(log_path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"make cal: {error}")
    print(f"sample seed {seed}")
    for name, label, unit in FIGURES:
        value = values[name]
        text = f"{value:.0f}" if unit == "" else f"{value:+.3f} {unit}"
        print(f"{label:20s} {text}")


if __name__ == "__main__":
    main(sys.argv)
