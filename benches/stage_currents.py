import argparse
import os
import sys

from command_bench import BenchError, inputs, kit_cell, simulate
from core_roles import NetlistError, core_roles

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_ELEMENT = {"m6": "nsg13_lv_pmos", "sink": "nsg13_lv_nmos"}
FIGURES = ("ibias_ua", "i_m6_ua", "i_sink_ua", "i_m6_total_ua", "i_sink_total_ua")

DECK = """Second-stage and sink currents in the TIA loop
.include {header}
.include {netlist}
{kit}.include {bias}
.include {calsw}
.include {latch}
.include {range}
.param range_level = {level}
.include {circuit}

.option method=gear reltol=1e-4
.control
op
let ibias_ua = i(vibp) * 1e6
let i_m6_ua = ({m6}) * 1e6
let i_sink_ua = ({sink}) * 1e6
let i_m6_total_ua = i_m6_ua + abs(@n.xrange.xm6b.nsg13_lv_pmos[ids]) * 1e6
let i_sink_total_ua = i_sink_ua + abs(@n.xrange.xmb5.nsg13_lv_nmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua > 0.3
  echo "i_m6_ua = $&i_m6_ua"
  echo "i_sink_ua = $&i_sink_ua"
  echo "i_m6_total_ua = $&i_m6_total_ua"
  echo "i_sink_total_ua = $&i_sink_total_ua"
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


def deck(header, netlist_path, netlist, wide_range=False):
    roles = core_roles(netlist)
    return DECK.format(header=header, netlist=netlist_path, bias=os.path.join(ROOT, "cells", "bias.spice"),
                       calsw=os.path.join(ROOT, "cells", "calsw.spice"),
                       latch=os.path.join(ROOT, "cells", "latch.spice"),
                       range=os.path.join(ROOT, "cells", "range.spice"), level="{vdd}" if wide_range else "0",
                       kit=kit_cell("sg13g2_inv_1", netlist) + kit_cell("sg13g2_nand2_1", netlist),
                       circuit=os.path.join(ROOT, "benches", "loop_circuit.inc"),
                       m6=current_sum(roles, "m6"), sink=current_sum(roles, "sink"))


def main():
    parser = argparse.ArgumentParser(description="M6 and sink currents in the TIA loop")
    parser.add_argument("--range", action="store_true", dest="wide_range", help="the 200 uA range")
    arguments = parser.parse_args()
    try:
        header, netlist_path, netlist, folder = inputs()
        figures = simulate(deck(header, netlist_path, netlist, arguments.wide_range), "stage_currents", folder,
                           FIGURES)
    except (StageError, NetlistError, BenchError) as error:
        sys.exit(f"stage_currents: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
