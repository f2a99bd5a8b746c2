import os
import sys

from command_bench import BenchError, inputs, simulate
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


def main():
    try:
        header, netlist_path, netlist, folder = inputs()
        figures = simulate(deck(header, netlist_path, netlist), "stage_currents", folder, FIGURES)
    except (StageError, NetlistError, BenchError) as error:
        sys.exit(f"stage_currents: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
