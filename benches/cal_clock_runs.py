"""Run the cal bench at other clock frequencies on the cells of a finished sign-off run."""
import argparse
import pathlib
import re
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ("offset_after_mv", "cycles_to_done", "code", "offset_before_mv", "strobe_gain", "idd_search_ua", "idd_done_ua", "q_short_fc", "q_strobe_fc", "q_end_fc", "vref_short_mv",
           "vref_strobe_mv", "vref_end_mv", "vref_low_mv", "vref_high_mv")


def expand(path):
    """The bench text with its .include lines of benches/ written out."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"^\.include\s+(benches/\S+)", line)
        lines += expand(match.group(1)) if match else [line]
    return lines


def deck(signoff_deck, frequency):
    """The sign-off deck's models, seed and cells, with the bench of this clone at one clock."""
    text = pathlib.Path(signoff_deck).read_text().splitlines()
    cut = text.index(".param range_level = 0")
    vdd = next(line for line in text if line.startswith(".param vdd="))
    bench = [line.replace("$ROOT", str(ROOT)) for line in expand("benches/cal_body.inc")]
    bench = [f".param clock_freq = {frequency:g}" if line.startswith(".param clock_freq") else line for line in bench]
    here = pathlib.Path(signoff_deck).parent
    cells = [f".include {here / 'cells.spice'}" if line == ".include cells.spice" else line for line in text[:cut]]
    return "\n".join(cells + [".param range_level = 0", *bench, vdd, ".end", ""])


def spiceinit(out):
    """The start-up file of the sign-off tool: one thread, ten digits, the kit's OSDI models."""
    osdi = sorted(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("cal_clock_runs: no OSDI model under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(job):
    corner, frequency, signoff_deck, out = job
    folder = out / f"{corner}_{frequency / 1e6:g}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(signoff_deck, frequency))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(out)})
    found = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "run.log").read_text(), re.MULTILINE))
    line = " ".join(f"{name}={found.get(name, '-')}" for name in FIGURES)
    print(f"{corner} {frequency / 1e6:g} MHz: {line}", flush=True)
    return line


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True, help="sign-off build folder, e.g. /work/dsbuild")
    parser.add_argument("--out", default=str(ROOT / "build" / "clock_runs"))
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("runs", nargs="+", help="CORNER:MHZ, e.g. typ:4")
    arguments = parser.parse_args()
    jobs = []
    for text in arguments.runs:
        corner, _, mhz = text.partition(":")
        signoff_deck = pathlib.Path(arguments.build) / "signoff/manpd/spec/cal" / f"{corner}_sample_{arguments.sample}" / "run.sp"
        if not signoff_deck.exists():
            sys.exit(f"cal_clock_runs: {signoff_deck} is missing")
        jobs.append((corner, float(mhz) * 1e6, signoff_deck, pathlib.Path(arguments.out)))
    spiceinit(pathlib.Path(arguments.out))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(run, jobs))


if __name__ == "__main__":
    main()
