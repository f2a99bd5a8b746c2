"""Splits the integrated input noise of the noise bench into the pair, load, DAC and Rf shares."""
import math
import os
import pathlib
import re
import sys

GROUPS = {
    "pair": re.compile(r"\.xota\.xm[12]\.nsg13_lv_nmos$"),
    "load": re.compile(r"\.xota\.xm[34]\.nsg13_lv_pmos$"),
    "dac": re.compile(r"\.xdac\.[^ ]+\.nsg13_lv_nmos$"),
    "rf": re.compile(r"\.xota\.xrf\.nr1$"),
}
TOTAL = "inoise_total"
DEVICE = re.compile(r"^inoise_total_n\.(\S+)\s*=\s*(\S+)\s*$")
TOTAL_LINE = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$")


def shares(text):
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
        for group, pattern in GROUPS.items():
            if pattern.search("." + name):
                powers[group] += float(value) ** 2
                counts[group] += 1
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
        result = shares(path.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise shares: {path}: {error}")
    for group, value in result.items():
        print(f"{group}_share_pct = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
