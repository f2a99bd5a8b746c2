import os
import re
import subprocess
import sys

from core_roles import NetlistError, core_roles

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_ELEMENT = {"m6": "nsg13_lv_pmos", "sink": "nsg13_lv_nmos"}
FIGURES = ("ibias_ua", "i_m6_ua", "i_sink_ua")

DECK = """Second-stage and sink currents in the TIA loop
.include {header}
.include {netlist}
.include {bias}
.include {circuit}

.option method=gear reltol=1e-4
.control
op
let ibias_ua = i(vibp) * 1e6
let i_m6_ua = ({m6}) * 1e6
let i_sink_ua = ({sink}) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua > 0.3
  echo "i_m6_ua = $&i_m6_ua"
  echo "i_sink_ua = $&i_sink_ua"
else
  echo "the reference is dead, so no figure is printed"
  quit 1
end
.endc
.end
"""


class StageError(Exception):
    pass


def current_sum(roles, role, instance="xcore"):
    # Extraction may swap drain and source of a finger, so each device adds its magnitude.
    paths = sorted(path for path, found in roles.items() if found == role)
    if not paths:
        raise StageError(f"no {role} device in the core")
    return " + ".join(f"abs(@n.{instance}.{path}.{KIT_ELEMENT[role]}[ids])" for path in paths)


def deck(header, netlist_path, netlist):
    roles = core_roles(netlist)
    return DECK.format(header=header, netlist=netlist_path, bias=os.path.join(ROOT, "cells", "bias.spice"),
                       circuit=os.path.join(ROOT, "benches", "loop_circuit.inc"),
                       m6=current_sum(roles, "m6"), sink=current_sum(roles, "sink"))


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise StageError(f"${missing[0]} is not set; run this script as a signoff command bench")
        header, netlist_path, folder = (os.environ[name] for name in names)
        try:
            with open(netlist_path) as handle:
                netlist = handle.read()
        except OSError as error:
            raise StageError(f"cannot read the netlist: {error}")
        deck_path = os.path.join(folder, "stage_currents.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(header, netlist_path, netlist))

        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
        log_path = os.path.join(folder, "stage_currents.log")
        with open(log_path, "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise StageError(f"ngspice exited with {result.returncode}; see {log_path}")

        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
        absent = [name for name in FIGURES if name not in figures]
        if absent:
            raise StageError(f"ngspice printed no {', '.join(absent)}; see {log_path}")
    except (StageError, NetlistError, ValueError) as error:
        sys.exit(f"stage_currents: {error}")

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
