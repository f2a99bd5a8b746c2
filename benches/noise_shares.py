import math
import os
import pathlib
import re
import sys

from core_roles import NetlistError, core_roles, role_of

GROUPS = ("pair", "load", "dac", "rf")
CORE_PATH = ".xcore."
# Each device prints its total and then every noise source of its own, so only the totals of
# the kit's MOS and rppd elements are summed.
DEVICE = re.compile(r"^inoise_total_n\.(\S+)\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nr1)\s*=\s*(\S+)\s*$")
TOTAL_LINE = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$")


def shares(text, roles):
    total = None
    powers = {name: 0.0 for name in GROUPS}
    counts = {name: 0 for name in GROUPS}
    for line in text.splitlines():
        match = TOTAL_LINE.match(line)
        if match:
            total = float(match.group(1))
            continue
        match = DEVICE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if CORE_PATH not in "." + name:
            continue
        role = role_of(("." + name).split(CORE_PATH, 1)[1], roles)
        if role in powers:
            powers[role] += float(value) ** 2
            counts[role] += 1
    if total is None or not math.isfinite(total) or total <= 0:
        raise ValueError("no positive inoise_total in the noise totals")
    missing = [group for group, count in counts.items() if count == 0]
    if missing:
        raise ValueError(f"no noise source found for {', '.join(missing)}")
    return {group: 100.0 * power / total ** 2 for group, power in powers.items()}


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "noise_totals.txt"
    try:
        # The run folder holds the cells that signoff handed the deck, schematic or extracted.
        netlist = "\n".join((folder / name).read_text(errors="replace") for name in ("cells.spice", "run.sp"))
        result = shares(path.read_text(errors="replace"), core_roles(netlist))
    except (OSError, ValueError, NetlistError) as error:
        raise SystemExit(f"noise shares: {folder}: {error}")
    for group, value in result.items():
        print(f"{group}_share_pct = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
