"""Types out the unit instances of cells/trimdac.spice, one per cell, so each keeps its own mismatch."""
import sys

STACK = 6
CELL = "w=0.5u l=8u"


def unit_lines(prefix, node_prefix, drain):
    lines = []
    for cell in range(STACK):
        source = "vss" if cell == 0 else f"{node_prefix}_{cell}"
        top = drain if cell == STACK - 1 else f"{node_prefix}_{cell + 1}"
        lines.append(f"{prefix}_{cell} {top} ibz {source} vss sg13_lv_nmos {CELL}")
    return lines


def lines():
    out = []
    for bit in range(6):
        count = 2 ** bit
        out.append(f"* bit {bit}, {count} unit{'s' if count > 1 else ''}")
        for unit in range(count):
            out += unit_lines(f"XU{bit}_{unit}", f"u{bit}_{unit}", f"group{bit}")
    out.append("* centring unit")
    out += unit_lines("XUc", "uc", "centre")
    return out


if __name__ == "__main__":
    sys.stdout.write("\n".join(lines()) + "\n")
