#!/usr/bin/env python3
"""Drop the shorted dummies of Magic's flat extraction and merge the fingers that no mismatch figure reads.

The kit draws the width and length offsets of mismatch once per instance and does not scale them
by m, so fingers merged as m copies would share one finger's width error. Every finger keeps its
own device, as Magic writes it, unless its role (benches/core_roles.py, found from the
connections) is one that --merge names. Fingers of such a role that share all four nets become
one device with m set to their count and the mean of their junction areas. Dummies are merged
always, and devices with all four terminals on one net are dropped. Every other line is kept.
"""
import argparse
import os
import re
import sys

# The roles of the core's devices are read by the benches too, and live with them.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from core_roles import MOS_ROLES, role  # noqa: E402

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
AREAS = ("ad", "as", "pd", "ps")
ALWAYS_MERGED = ("dummy",)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse_device(line, number):
    fields = line.split()
    models = [index for index, field in enumerate(fields) if MOS.match(field)]
    if not models:
        return None
    if models != [5]:
        raise ValueError(f"line {number}: {fields[0]} has {models[0] - 1} nets before {fields[models[0]]}, "
                         "a MOS device needs four")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"line {number}: unexpected field '{item}' on a MOS device")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"line {number}: MOS device without {key}")
    if "m" in params:
        raise ValueError(f"line {number}: Magic's netlist is not expected to carry m")
    return {"name": fields[0], "nets": fields[1:5], "model": fields[5], "params": params, "line": number,
            "text": line}


def merge(devices):
    if len(devices) == 1:
        return devices[0]["text"]
    first = devices[0]
    drain, gate, source, bulk = first["nets"]
    total = {key: 0.0 for key in AREAS}
    for device in devices:
        params = device["params"]
        where = f"line {device['line']}"
        flipped = device["nets"][0].lower() != drain.lower()
        total["ad"] += value(params.get("as" if flipped else "ad", "0"), where)
        total["as"] += value(params.get("ad" if flipped else "as", "0"), where)
        total["pd"] += value(params.get("ps" if flipped else "pd", "0"), where)
        total["ps"] += value(params.get("pd" if flipped else "ps", "0"), where)
    count = len(devices)
    rest = [f"{key}={text}" for key, text in first["params"].items() if key not in AREAS]
    areas = " ".join(f"{key}={total[key] / count:.6g}" for key in AREAS)
    return f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} {areas} {' '.join(rest)} m={count}"


def reduce(lines, merged_roles=()):
    unknown = sorted(set(merged_roles) - set(MOS_ROLES))
    if unknown:
        raise ValueError(f"no such role: {', '.join(unknown)} (roles are {', '.join(MOS_ROLES)})")
    mergeable = set(merged_roles) | set(ALWAYS_MERGED)

    out = []
    groups = {}
    inside = False
    count = {"in": 0, "dropped": 0, "fingers": 0, "merged": 0, "out": 0}
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not expected in Magic's netlist")
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise ValueError(f"line {number}: .ends without .subckt")
            inside = False
            groups.clear()
        device = parse_device(line, number) if line[:1] in ("X", "x") else None
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise ValueError(f"line {number}: {device['name']} lies outside a subcircuit")

        count["in"] += 1
        nets = [net.lower() for net in device["nets"]]
        drain, gate, source, bulk = nets
        if drain == gate == source == bulk:
            count["dropped"] += 1
            continue
        found = role({"path": device["name"].lower(), "model": device["model"], "nodes": nets})
        if found not in mergeable:
            out.append([device])
            continue

        # MERGED FINGERS
        shape = tuple(sorted((key, text) for key, text in device["params"].items() if key not in AREAS))
        key = (device["model"], tuple(sorted((drain, source))), gate, bulk, shape)
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            out.append(groups[key])
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    if not count["in"]:
        raise ValueError("the netlist holds no MOS device")

    text = [entry if isinstance(entry, str) else merge(entry) for entry in out]
    merged = [entry for entry in out if not isinstance(entry, str) and len(entry) > 1]
    count["fingers"] = sum(len(entry) for entry in merged)
    count["merged"] = len(merged)
    count["out"] = sum(1 for entry in out if not isinstance(entry, str))
    return text, count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("output")
    parser.add_argument("--merge", action="append", default=[], metavar="ROLE",
                        help=f"merge the parallel fingers of this role too ({', '.join(MOS_ROLES)})")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        out, count = reduce(lines, args.merge)
    except (OSError, ValueError) as error:
        sys.exit(f"reduce_extracted: {error}")

    roles = ", ".join(sorted(set(args.merge) | set(ALWAYS_MERGED)))
    summary = (f"{count['in']} MOS devices in, {count['dropped']} shorted dummies dropped, "
               f"{count['fingers']} fingers merged into {count['merged']} ({roles}), {count['out']} out")
    header = [f"* generated by layout/reduce_extracted.py from {args.netlist}", f"* {summary}; capacitors kept"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    print(f"reduce_extracted: {summary}")


if __name__ == "__main__":
    main()
