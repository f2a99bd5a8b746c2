import sys

from command_bench import BenchError, inputs, simulate

# The follower that closes the reference's local loop, found by its connections
# (drain pc, gate d1, source ng) so that a renamed instance is still found.
FOLLOWER_NODES = ("pc", "d1", "ng")
BREAK_NODE = "d1_break"
FIGURES = ("ibias_ua", "loop_gain_db", "crossover_mhz", "pm_deg")

# Loads of the core's bias diodes, as in cells/ota.spice (XMBP and XMBZ).
DECK = """Reference local loop opened at the follower's gate
.include {header}
.include {netlist}
{opened}

* SUPPLY AND CORE DIODES
vsupply vdd 0 {{vdd}}
xbias vdd 0 ibp ibz d1 d1_break bias_open
xload_ibp ibp ibp 0 0 sg13_lv_nmos w=4u l=8u ng=4
xload_ibz ibz ibz 0 0 sg13_lv_nmos w=11u l=8u ng=22

* LOOP BREAK
* A series source at a gate keeps the DC path, and the gate draws no current, so
* -v(d1)/v(d1_break) is the loop gain.
vinj d1_break d1 dc 0 ac 1

.option method=gear reltol=1e-4
.control
op
let ibias_ua = (@n.xbias.xmza.nsg13_lv_pmos[ids] + @n.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias = $&ibias_ua

ac dec 50 1k 1g
let gain = -v(d1) / v(d1_break)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let loop_gain_db = gain_db[0]
meas ac crossover_hz when gain_db=0
meas ac phase_at_crossover find phase_deg at=crossover_hz
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover_hz / 1e6

* FIGURES, ONLY WITH A LIVE REFERENCE
if $ibias > 0.3
  echo "loop_gain_db = $&loop_gain_db"
  echo "crossover_mhz = $&crossover_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "the reference is dead, so no figure is printed"
  quit 1
end
.endc
.end
"""


class LoopError(Exception):
    pass


def subcircuit(netlist, name):
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            return lines[start:index + 1]
    if start is None:
        raise LoopError(f"no subcircuit '{name}' in the netlist")
    raise LoopError(f"subcircuit '{name}' has no .ends")


def open_follower(netlist):
    lines = subcircuit(netlist, "bias")
    header = lines[0].split()
    if "d1" in header[2:] or BREAK_NODE in header[2:]:
        raise LoopError("the bias subcircuit already has d1 or the break node as a port")

    matches = []
    for index, line in enumerate(lines[1:-1], start=1):
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and tuple(t.lower() for t in tokens[1:4]) == FOLLOWER_NODES:
            matches.append(index)
    if not matches:
        raise LoopError("no device with drain pc, gate d1 and source ng in the bias subcircuit")
    if len(matches) > 1:
        names = ", ".join(lines[index].split()[0] for index in matches)
        raise LoopError(f"more than one follower candidate: {names}")

    opened = list(lines)
    opened[0] = " ".join([".subckt", "bias_open"] + header[2:] + ["d1", BREAK_NODE])
    tokens = opened[matches[0]].split()
    tokens[2] = BREAK_NODE
    opened[matches[0]] = " ".join(tokens)
    return "\n".join(opened)


def main():
    try:
        header, netlist_path, netlist, folder = inputs()
        deck = DECK.format(header=header, netlist=netlist_path, opened=open_follower(netlist))
        figures = simulate(deck, "reference_loop", folder, FIGURES)
    except (LoopError, BenchError) as error:
        sys.exit(f"reference_loop: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
