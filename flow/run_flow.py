#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "manpd_cal"
PLATFORM = "ihp-sg13g2"
THREADS = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A slack this large, like OpenSTA's INF, means that no path was constrained.
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


# REPORT PARSERS
def number(text, source, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: {what} reads '{text}', which is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{source}: {what} is {text}, so no path was timed")
    return value


def parse_slacks(text, source):
    if "No paths found" in text:
        raise FlowError(f"{source}: the timer found no constrained path")
    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one 'worst slack {side}' line, found {len(found)}")
        slacks[name] = number(found[0], source, f"worst {name} slack")
    return slacks


def worst_of(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min(slacks[name] for slacks in corners.values()) for name in ("setup", "hold")}


def parse_route_violations(metrics_text, drc_text, source):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: the route metrics are not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{source}: the route metrics hold no violation count")

    # The router writes an empty report when it is clean, so the report and the metric must agree.
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"{source}: the metrics count {count} violations but the DRC report lists {listed}")
    return count


def parse_design(text, source):
    fields = {}
    for line in text.splitlines():
        words = line.split()
        if words:
            fields[words[0]] = words[1:]
    figures = {}
    for name in ("cells", "cell_area_um2", "core_um", "die_um"):
        if name not in fields or not fields[name]:
            raise FlowError(f"{source}: no {name} line")
        try:
            values = [float(word) for word in fields[name]]
        except ValueError:
            raise FlowError(f"{source}: {name} reads '{' '.join(fields[name])}'") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise FlowError(f"{source}: {name} reads '{' '.join(fields[name])}'")
        figures[name] = values if len(values) > 1 else values[0]
    if figures["cells"] != int(figures["cells"]):
        raise FlowError(f"{source}: cells is not a whole number")
    figures["cells"] = int(figures["cells"])
    return figures


def read_report(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


# STEPS
def run(command, log, cwd, environment, what):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def flow_environment():
    environment = dict(os.environ)

    # Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
    environment["TMPDIR"] = "/tmp"

    # A make above this one would hand ORFS its job server and flags.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}; set FLOW_HOME")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    signoff = work / "signoff"

    # Old results would let make skip steps, and old reports would be read as new.
    for folder in ("logs", "objects", "reports", "results", "signoff"):
        shutil.rmtree(work / folder, ignore_errors=True)
    signoff.mkdir()

    environment = flow_environment()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    # ORFS
    run(
        [
            "make", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}",
            f"NUM_CORES={THREADS}",
            str(logs / "6_report.log"),
        ],
        work / "flow.log", work, environment, "the ORFS flow",
    )

    violations = parse_route_violations(
        read_report(logs / "5_2_route.json"), read_report(reports / "5_route_drc.rpt"), str(reports / "5_route_drc.rpt")
    )

    # SIGN-OFF TIMING, ONE CORNER AT A TIME
    corners = {}
    design = None
    for corner, liberty in LIBERTY.items():
        environment.update(
            MANPD_CORNER=corner,
            MANPD_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            MANPD_ODB=str(results / "6_final.odb"),
            MANPD_SPEF=str(results / "6_final.spef"),
            MANPD_SDC=str(FLOW / "constraint.sdc"),
            MANPD_REPORTS=str(signoff),
        )
        run(
            ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(FLOW / "signoff_sta.tcl")],
            signoff / f"sta_{corner}.log", work, environment, f"timing at the {corner} corner",
        )
        timing = signoff / f"timing_{corner}.rpt"
        corners[corner] = parse_slacks(read_report(timing), str(timing))
        if design is None:
            summary = signoff / f"design_{corner}.rpt"
            design = parse_design(read_report(summary), str(summary))

    worst = worst_of(corners)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")

    # Standard cells of the routed design, fill cells left out
    print(f"area_um2 = {design['cell_area_um2']:.1f}")
    print(f"cells = {design['cells']}")

    core, die = design["core_um"], design["die_um"]
    print(
        f"run_flow: core {core[0]:.2f} x {core[1]:.2f} um, die {die[0]:.2f} x {die[1]:.2f} um, "
        + ", ".join(f"{corner} setup {slacks['setup']:.4f} hold {slacks['hold']:.4f} ns" for corner, slacks in corners.items())
        + f", reports in {work}",
        file=sys.stderr,
    )


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
