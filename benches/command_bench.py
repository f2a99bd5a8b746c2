import os
import re
import subprocess

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def inputs():
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"${missing[0]} is not set; run this script as a signoff command bench")
    header, netlist_path, folder = (os.environ[name] for name in NAMES)
    try:
        with open(netlist_path) as handle:
            netlist = handle.read()
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the netlist: {error}")
    return header, netlist_path, netlist, folder


def simulate(deck, name, folder, figures):
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)

    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log_path}")

    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in figures:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"ngspice printed {line.strip()!r}; see {log_path}")
    absent = [figure for figure in figures if figure not in found]
    if absent:
        raise BenchError(f"ngspice printed no {', '.join(absent)}; see {log_path}")
    return {figure: found[figure] for figure in figures}


def kit_cell(name, netlist):
    """The kit's own subcircuit text, unless the netlist defines it already."""
    if re.search(rf"^\.subckt\s+{name}\s", netlist, re.IGNORECASE | re.MULTILINE):
        return ""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the kit's cells: {error}")
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"the kit has no {name}")
    return match.group(0) + "\n"
