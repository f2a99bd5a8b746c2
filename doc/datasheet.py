import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from collections import namedtuple

import numpy as np

import plots
import timing_diagram

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "fast", "skew")
LIGHT_CORNERS = ("typ", "slow", "fast")  # the crossings note measured light at these
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPECIAL_SOURCES = {"model": "model vs extracted core", "logic": "RTL", "flow": "routed logic"}

Row = namedtuple("Row", "name figure bench low high unit about corners samples stretch locked")
Entry = namedtuple("Entry", "corner sample conditions value unit netlist")


class DatasheetError(Exception):
    pass


# NUMBERS
def significant(value, digits=4):
    """A value to `digits` significant figures, trailing zeros dropped."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "+0") else text


def signed_range(low, high):
    largest = max(abs(low), abs(high))
    decimals = 0 if largest == 0 else max(0, 2 - math.floor(math.log10(largest)))
    return f"{low:+.{decimals}f} to {high:+.{decimals}f}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{significant(row.low)} to {significant(row.high)}"
    if row.low is not None:
        return f"at least {significant(row.low)}"
    if row.high is not None:
        return f"at most {significant(row.high)}"
    return "reported"


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML ({error})") from None


def read_config(path, root=ROOT):
    """The configuration with its included limits file merged in, rows in file order."""
    path = pathlib.Path(path)
    own = read_toml(path)
    included = read_toml(root / own["include"]) if "include" in own else {}
    merged = {**included, **{key: value for key, value in own.items() if key not in ("spec", "corner")}}
    corners = included.get("corner", []) + own.get("corner", [])
    names = [corner["name"] for corner in corners]
    rows = []
    for locked, table in ((True, included), (False, own)):
        for spec in table.get("spec", []):
            figure = spec["figure"]
            rows.append(Row(
                name=spec["name"], figure=figure, bench=figure.split(".")[0],
                low=spec.get("min"), high=spec.get("max"), unit=spec["unit"], about=spec["about"],
                corners=tuple(spec.get("corners", names)), samples=int(spec.get("samples", 1)),
                stretch=bool(spec.get("stretch", False)), locked=locked,
            ))
    merged.update(name=own.get("name", path.name.split(".")[0]), corner=corners, rows=rows)
    return merged


def bench_cells(config, bench_name, root=ROOT):
    """The cells of the library that a bench simulates, from its deck's includes or its cell key."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise DatasheetError(f"{config['name']}: no [[bench]] named {bench_name}")
    bench = benches[bench_name]
    if "cell" in bench:
        cells = bench["cell"]
        return {cells} if isinstance(cells, str) else set(cells)
    deck = root / bench["deck"]
    try:
        text = deck.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {deck} ({error.strerror})") from None
    return set(re.findall(r"^\.include\s+cells/(\w+)\.spice", text, re.MULTILINE | re.IGNORECASE))


def row_source(config, row, root=ROOT):
    if config.get("kind") == "analog":
        return "extracted"
    if row.bench in SPECIAL_SOURCES:
        return SPECIAL_SOURCES[row.bench]
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    extracted = sorted(bench_cells(config, row.bench, root) & drawn)
    return "extracted " + " and ".join(extracted) if extracted else "schematic"


# VALUES
def parse_where(where):
    words = where.split()
    if not words:
        raise ValueError("the corner is empty")
    corner, rest, sample = words[0], words[1:], None
    if len(rest) >= 2 and rest[0] == "sample":
        if not rest[1].isdigit():
            raise ValueError(f"sample '{rest[1]}' is not a whole number")
        sample, rest = int(rest[1]), rest[2:]
    if any("=" not in word for word in rest):
        raise ValueError(f"'{where}' is neither a sample nor conditions")
    return corner, sample, tuple(rest)


def read_values(path):
    """Every line of a sign-off values.csv, grouped by row."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields instead of {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} reads '{text}', which is not a finite number")
        try:
            corner, sample, conditions = parse_where(where)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: {name}: {error}") from None
        rows.setdefault(name, []).append(Entry(corner, sample, conditions, value, unit, netlist))
    return rows


def check_entries(row, entries, source):
    """Every corner of the row is present with all its samples, in the row's unit."""
    for entry in entries:
        if entry.unit != row.unit:
            raise DatasheetError(f"{source}: {row.name} is in {entry.unit}, the row is in {row.unit}")
        if entry.corner not in row.corners:
            raise DatasheetError(f"{source}: {row.name} has a value at {entry.corner}, which the row does not hold")
    for corner in row.corners:
        here = [entry for entry in entries if entry.corner == corner]
        if not here:
            raise DatasheetError(f"{source}: {row.name} has no value at {corner}")
        if row.samples > 1:
            samples = {entry.sample for entry in here if entry.sample is not None}
            if len(samples) != row.samples:
                raise DatasheetError(f"{source}: {row.name} has {len(samples)} of {row.samples} samples at {corner}")


def corner_cell(row, values):
    """One corner's values as a table cell: the worst against a one-sided limit, else the range."""
    if not values:
        raise DatasheetError(f"{row.name}: no value to summarise")
    low, high = min(values), max(values)
    if row.low is not None and row.high is None:
        return significant(low)
    if row.high is not None and row.low is None:
        return significant(high)
    if low == high:
        return significant(low)
    return signed_range(low, high)


def row_status(row, entries):
    if not entries:
        return "not measured"
    if row.low is None and row.high is None:
        return "reported"
    inside = all((row.low is None or entry.value >= row.low) and (row.high is None or entry.value <= row.high)
                 for entry in entries)
    word = "met" if inside else "missed"
    return f"stretch {word}" if row.stretch else word


# SIGN-OFF RUNS
def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON ({error})") from None


def file_time(path):
    return datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime).strftime("%Y-%m-%d %H:%M")


def read_run(config_path, build, root=ROOT):
    config = read_config(config_path, root)
    folder = build / "signoff" / config["name"]
    report_path = folder / "report.json"
    report = read_json(report_path)
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path} has no '{key}'")
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path)
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}

    results = []
    for row in config["rows"]:
        if not set(row.corners) <= set(CORNERS):
            raise DatasheetError(f"{row.name} is held at {', '.join(row.corners)}, the datasheet has {', '.join(CORNERS)}")
        entries = values.get(row.name, [])
        item = items.get(row.name)
        pending = bool(item and item.get("pending"))
        if entries:
            check_entries(row, entries, values_path)
        elif not pending:
            raise DatasheetError(f"{values_path} has no value of {row.name}, and the row is not pending")
        status = row_status(row, entries)

        # The report and the values must come from one run.
        if not row.stretch:
            if item is None:
                raise DatasheetError(f"{report_path} holds no item for {row.name}")
            if entries and (item["status"] == "pass") != (status in ("met", "reported")):
                raise DatasheetError(f"{row.name}: {report_path} says {item['status']}, "
                                     f"but {values_path} gives {status}")
        if pending:
            status += ", pending"

        cells = {}
        for corner in CORNERS:
            if corner not in row.corners:
                cells[corner] = "n/a"
            elif not entries:
                cells[corner] = "not measured"
            else:
                cells[corner] = corner_cell(row, [entry.value for entry in entries if entry.corner == corner])
        results.append({"row": row, "cells": cells, "status": status, "source": row_source(config, row, root)})

    return {
        "name": config["name"], "config": config, "report": report, "folder": folder,
        "time": file_time(report_path), "rows": results, "values": values,
        "command": f"signoff run {pathlib.Path(config_path).relative_to(root)}",
    }


GENERATED = {"doc/datasheet.md", "doc/dc_transfer.png", "doc/transimpedance.png", "doc/input_noise.png",
             "doc/calibration.png", "doc/trim_residual.png", "doc/core_layout.png", "doc/timing_diagram.png"}


def git_commit(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return None

    # The datasheet, its plots and the model's histogram are outputs, so they do not count as changes.
    changed = [line for line in status if line[3:].strip() not in GENERATED]
    return f"{commit} (with uncommitted changes)" if changed else commit


# TEXT FILES OF NUMBERS
def columns(path, count):
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror}); it is made by the sign-off run") from None
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if not lines or any(len(line) != count or not _numeric(line) for line in lines):
        raise DatasheetError(f"{path} does not hold {count} numeric columns")
    data = np.array(lines, dtype=float).T
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    return data


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def read_csv_columns(path, names):
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror}); it is written by make model") from None
    if not records or [word.strip() for word in records[0]] != names:
        raise DatasheetError(f"{path}: the header is not {','.join(names)}")
    body = [record for record in records[1:] if record]
    if not body:
        raise DatasheetError(f"{path} holds no data")
    try:
        data = np.array(body, dtype=float).T
    except ValueError:
        raise DatasheetError(f"{path} holds a line that is not {len(names)} numbers") from None
    if data.shape[0] != len(names) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds a line that is not {len(names)} finite numbers")
    return dict(zip(names, data))


# MODEL BENCH
def run_corners(config):
    names = tuple(corner["name"] for corner in config["corner"])
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise DatasheetError(f"the datasheet has no column for corner {', '.join(unknown)}")
    return tuple(corner for corner in CORNERS if corner in names)


def read_model_bench(run_folder, names=CORNERS):
    corners = {}
    for corner in names:
        folder = run_folder / "spec" / "model" / corner
        transistors = folder / "transistors"
        corners[corner] = {
            "transfer": columns(transistors / "transfer.txt", 2),
            "response": columns(transistors / "response.txt", 2),
            "noise": columns(transistors / "noise.txt", 2),
            "parameters": read_json(folder / "parameters.json"),
        }
        for name in ("rf", "gbw", "trim_bit0"):
            if not isinstance(corners[corner]["parameters"].get(name), (int, float)):
                raise DatasheetError(f"{folder / 'parameters.json'} has no number '{name}'")
    corners["typ"]["model_transfer"] = columns(run_folder / "spec" / "model" / "typ" / "model" / "transfer.txt", 2)
    return corners


# MODEL RESULTS
MODEL_KEYS = {
    "corner": str, "seeds": int, "nonlinearity_pct": float, "worst_residual_mv": float,
    "residual_sigma_mv": float, "residual_within_1mv": int, "residual_within_half_mv": int, "lsb_mv": float,
    "dac_samples": int, "trim_mean": dict, "trim_sigma": dict, "run": str,
}


def read_model_results(folder):
    path = folder / "results.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run make model first")
    results = read_json(path)
    for key, kind in MODEL_KEYS.items():
        value = results.get(key)
        good = isinstance(value, kind) and not isinstance(value, bool)
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not good or (kind in (str, dict) and not value):
            raise DatasheetError(f"{path}: '{key}' is missing or is not a {kind.__name__}")

    linearity = read_csv_columns(folder / "linearity.csv", ["current_ua", "out_v", "deviation_pct"])
    residual = read_csv_columns(folder / "residual.csv", ["seed", "code", "residual_mv"])

    # The three files must come from one run of make model.
    if len(residual["seed"]) != results["seeds"]:
        raise DatasheetError(f"residual.csv holds {len(residual['seed'])} seeds, results.json {results['seeds']}")
    worst = np.max(np.abs(residual["residual_mv"]))
    if not math.isclose(worst, abs(results["worst_residual_mv"]), rel_tol=1e-3, abs_tol=1e-4):
        raise DatasheetError(f"the worst residual in residual.csv is {worst:.4g} mV, "
                             f"results.json gives {results['worst_residual_mv']:.4g} mV")
    largest = np.max(np.abs(linearity["deviation_pct"]))
    if not math.isclose(largest, results["nonlinearity_pct"], rel_tol=1e-2, abs_tol=1e-5):
        raise DatasheetError(f"the largest deviation in linearity.csv is {largest:.4g} %, "
                             f"results.json gives {results['nonlinearity_pct']:.4g} %")
    return {**results, "linearity": linearity, "residual": residual, "time": file_time(path)}


# CALIBRATION TRACE
def first_trace(cal_folder):
    traces = []
    for path in pathlib.Path(cal_folder).glob("typ*/cal_trace.txt"):
        match = re.search(r"(\d+)$", path.parent.name)
        if match:
            traces.append((int(match.group(1)), path))
    if not traces:
        raise DatasheetError(f"no {cal_folder}/typ*/cal_trace.txt; the cal bench must write cal_trace.txt")
    return min(traces)


# The columns that the cal bench's wrdata line writes (benches/cal_body.inc), in its order.
TRACE_COLUMNS = ("time", "out", "vref", "strobe", "done", "cmp", *plots.CODE_BITS, "follow", "short")


def read_trace(path):
    """The cal bench's trace with the search decoded from it (plots.search_trials)."""
    path = pathlib.Path(path)
    try:
        first = next((line.split() for line in path.read_text().splitlines() if line.strip()), [])
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror}); it is made by the sign-off run") from None
    if len(first) != len(TRACE_COLUMNS):
        raise DatasheetError(f"{path} holds {len(first)} columns, the cal bench writes {len(TRACE_COLUMNS)} "
                             f"({' '.join(TRACE_COLUMNS)}); a trace of an older cal bench must be made again")
    trace = dict(zip(TRACE_COLUMNS, columns(path, len(TRACE_COLUMNS))))
    if np.any(np.diff(trace["time"]) < 0):
        raise DatasheetError(f"{path}: the time column runs backwards")
    try:
        trace["search"] = plots.search_trials(trace)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return trace


# LAYOUT AND LOGIC AREA
def gds_size(path):
    try:
        import klayout.db as kdb
    except ImportError:
        raise DatasheetError("the klayout Python module is missing; install requirements.txt") from None
    if not pathlib.Path(path).exists():
        raise DatasheetError(f"{path} is missing; run make layout")
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path} has {len(tops)} top cells instead of one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def flow_area(run):
    figures = run["report"].get("figures", {})
    if "flow.area_um2" in figures:
        return float(figures["flow.area_um2"])
    areas = set()
    for log in sorted((run["folder"] / "spec" / "flow").glob("*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*area_um2\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    areas.add(float(match.group(1)))
                except ValueError:
                    raise DatasheetError(f"{log}: area_um2 = {match.group(1)} is not a number") from None
    if not areas:
        raise DatasheetError(f"no area_um2 in {run['folder']}/spec/flow/*/command.log; the flow bench has not run")
    if len(areas) > 1:
        raise DatasheetError(f"the flow bench printed {len(areas)} different areas")
    return areas.pop()


# PINS
def pin_tables(text):
    """The pin column and the block column of every table in the template that begins with a Pin column."""
    tables, current = [], None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else None
        if cells is None:
            current = None
        elif current is None and cells[0] == "Pin":
            if "Block" not in cells:
                raise DatasheetError(f"the template's pin table '{line.strip()}' has no Block column")
            current = {"block": cells.index("Block"), "pins": []}
            tables.append(current)
        elif current is not None and not set(line.strip()) <= set("|-: "):
            current["pins"].append((cells[0].strip("`"), cells[current["block"]]))
    return tables


def check_pins(template_text, root=ROOT):
    """Each pin table of the template must name exactly the ports of the top netlist, and only ports of the logic."""
    top = (root / "cells" / "manpd.spice").read_text()
    match = re.search(r"^\.subckt\s+manpd\s+(.*)$", top, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError("cells/manpd.spice has no .subckt manpd")
    ports = {re.sub(r"^code\d$", "code[5:0]", port) for port in match.group(1).split()}
    rtl = (root / "rtl" / "manpd_cal.sv").read_text()
    logic = set(re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", rtl, re.MULTILINE))
    tables = pin_tables(template_text)
    if not tables:
        raise DatasheetError("the template has no pin table")
    for number, found in enumerate(tables, start=1):
        channel = {pin for pin, block in found["pins"] if block == "channel"}
        extra = {pin for pin, block in found["pins"] if block == "logic"}
        if ports != channel:
            raise DatasheetError(f"pin table {number} of the template does not match cells/manpd.spice: "
                                 f"{sorted(ports ^ channel)}")
        if not extra <= logic:
            raise DatasheetError(f"pin table {number} of the template names {sorted(extra - logic)}, "
                                 f"which the logic does not have")


# CROSSINGS NOTE
def read_light_results(path):
    """The figures of light during calibration, from the table and text of the crossings note."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    title = re.search(r"^# (.+)$", text, re.MULTILINE)
    section = re.search(r"^## Light during calibration\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not title or not section:
        raise DatasheetError(f"{path} has no title or no section Light during calibration")
    body = section.group(1)

    lines = [line for line in body.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: the section Light during calibration has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = ["Corner", "Seed", "Photocurrent", "Code", "Offset after"]
    if any(name not in header for name in needed):
        raise DatasheetError(f"{path}: the light table lacks one of {', '.join(needed)}")
    records = []
    for line in lines[2:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        offset = re.fullmatch(r"([+-]?[\d.]+) mV", cells["Offset after"])
        if not offset or not cells["Code"].isdigit():
            raise DatasheetError(f"{path}: cannot read the light table line '{line}'")
        light = 0.0 if cells["Photocurrent"] == "dark" else float(cells["Photocurrent"].split()[0])
        records.append((cells["Corner"], cells["Seed"], light, int(cells["Code"]), float(offset.group(1))))

    dark = {(corner, seed): code for corner, seed, light, code, _ in records if light == 0}
    lit = [record for record in records if record[2] > 0]
    if not lit or any((corner, seed) not in dark for corner, seed, *_ in lit):
        raise DatasheetError(f"{path}: the light table needs a dark line for every corner and seed")
    steps = [abs(code - dark[(corner, seed)]) for corner, seed, light, code, _ in lit]
    moved = sorted({record[2] for record, step in zip(lit, steps) if step})
    worst = max(lit, key=lambda record: abs(record[4]))

    flat = " ".join(body.split())
    trial = re.search(r"first trial \(code \d+\) of seed (\d+)", flat)
    slopes = re.search(r"at typ, slow and fast\. Divided by .{0,200}?, this is an input-referred shift of "
                       r"([\d.]+), ([\d.]+) and ([\d.]+) mV per uA", flat)
    if not slopes:
        raise DatasheetError(f"{path}: the input-referred shift per uA at typ, slow and fast is not found")
    return {
        "title": title.group(1).strip(),
        "slopes": dict(zip(LIGHT_CORNERS, (float(value) for value in slopes.groups()))),
        "still": sorted({light for _, _, light, _, _ in lit if light < (moved[0] if moved else math.inf)}),
        "moved": moved,
        "step": max(steps),
        "worst": {"corner": worst[0], "seed": worst[1], "light": worst[2], "offset": worst[4]},
        "seeds": sorted({seed for _, seed, _, _, _ in records}),
        "slope_seed": trial.group(1) if trial else None,
    }


# PENDING LIST
def read_pending(path):
    sections, title = [], None
    for line in pathlib.Path(path).read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            label = text.lstrip("#").strip()
            if label and label == label.upper():
                title = label[0] + label[1:].lower()
                sections.append((title, []))
            continue
        key, _, reason = text.partition(" ")
        if not sections:
            sections.append(("Open items", []))
        sections[-1][1].append((key, " ".join(reason.split())))
    return sections


# DOCUMENT
def table(header, rows):
    def cell(text):
        return str(text).replace("|", "\\|")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    for row in rows:
        if any(str(text).strip() == "" for text in row):
            raise DatasheetError(f"a table line has an empty cell: {row}")
    return "\n".join(lines)


def rows_table(runs, locked):
    lines = []
    for run in runs:
        for result in run["rows"]:
            row = result["row"]
            if row.locked != locked:
                continue
            about = row.about[0].upper() + row.about[1:]
            limit = limit_text(row)
            if row.stretch and (row.low is not None or row.high is not None):
                limit += " (stretch)"
            unit = f"{row.unit}, {row.samples} samples" if row.samples > 1 else row.unit
            lines.append([f"`{row.name}`", f"{about} ({unit})", limit,
                          *(result["cells"][corner] for corner in CORNERS), result["status"], result["source"],
                          f"{run['name']} sign-off"])
    return table(["Row", "Figure", "Limit", *CORNERS, "Status", "Source", "Run"], lines)


RANGE_PAIRS = [
    ("Transimpedance at typ", "transimpedance_typ", "transimpedance_range_typ"),
    ("Transimpedance over the corners", "transimpedance_corners", "transimpedance_range"),
    ("Nonlinearity", "nonlinearity", "nonlinearity_range"),
    ("-3 dB bandwidth", "bandwidth", "bandwidth_range"),
    ("Peaking", "peaking", "peaking_range"),
    ("Phase margin at zero and full scale", "phase_margin", "phase_margin_range"),
    ("Input noise, 1 to 150 kHz, from .noise", "noise", "noise_range"),
    ("Trim span, half range", "trim_span", "trim_span_range"),
    ("Offset after calibration", "offset_trimmed", "offset_trimmed_range"),
    ("Cycles to done", "cal_cycles", "cal_cycles_range"),
    ("Offset drift, code held", "offset_drift", "offset_drift_range"),
    ("Supply current at zero input", "supply_current", "supply_current_range"),
]


def range_table(run):
    """Each figure over every corner and sample, in the 25 kOhm range and in the 200 uA range."""
    results = {result["row"].name: result for result in run["rows"]}
    lines = []
    for label, *names in RANGE_PAIRS:
        cells = []
        unit = None
        for name in names:
            if name not in results:
                raise DatasheetError(f"the range table needs row {name}, which the configuration lacks")
            row = results[name]["row"]
            entries = run["values"].get(name, [])
            if not entries:
                raise DatasheetError(f"the range table needs values of {name}")
            if unit not in (None, row.unit):
                raise DatasheetError(f"{names[0]} is in {unit} and {name} in {row.unit}")
            unit = row.unit
            cells.append(f"{corner_cell(row, [entry.value for entry in entries])} ({limit_text(row)})")
        lines.append([label, unit, *cells])
    return table(["Figure", "Unit", "25 kOhm range, 0.5 to 20 uA", "200 uA range, 5 to 200 uA"], lines)


def corner_table(config):
    lines = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives])
    return table(["Corner", "MOS", "Supply", "Temperature", "Resistors and capacitors"], lines)


def light_figures(light, offset_row):
    """The figures of light during calibration, for the template."""
    worst = light["worst"]
    return {
        **light,
        "still_text": " or ".join(significant(value) for value in light["still"]),
        "moved_text": " and ".join(significant(value) for value in light["moved"]),
        "worst_light": significant(worst["light"]),
        "inside": offset_row.low <= worst["offset"] <= offset_row.high,
    }


def conditions(config):
    supplies = [corner["vdd"] for corner in config["corner"]]
    temperatures = [corner["temp"] for corner in config["corner"]]
    return {"supply_min": min(supplies), "supply_max": max(supplies),
            "temp_min": min(temperatures), "temp_max": max(temperatures)}


def row_values(run, name, corner=None):
    """The values of one row of a run, at one corner or at all."""
    entries = run["values"].get(name)
    if not entries:
        raise DatasheetError(f"the datasheet needs values of {name}, which the {run['name']} run lacks")
    return [entry.value for entry in entries if corner is None or entry.corner == corner]


def integration_figures(channel):
    """Sign-off figures that the Integration section quotes."""
    rows = {row.name: row for row in channel["config"]["rows"]}
    range_current = {corner: max(row_values(channel, "supply_current_range", corner))
                     for corner in rows["supply_current_range"].corners}
    return {
        "supply_reset": max(row_values(channel, "supply_current", "typ")),
        "supply_limit": significant(rows["supply_current"].high),
        "supply_range": range_current,
        "startup": max(row_values(channel, "startup")),
        "setup_slack": min(row_values(channel, "flow_setup_slack")),
        "hold_slack": min(row_values(channel, "flow_hold_slack")),
        "cal_cycles": max(row_values(channel, "cal_cycles")),
        "cycles_limit": significant(rows["cal_cycles"].high),
        "offset_limit": limit_text(rows["offset_trimmed"]),
        "offset_trimmed": {corner: signed_range(min(row_values(channel, "offset_trimmed", corner)),
                                                max(row_values(channel, "offset_trimmed", corner)))
                           for corner in rows["offset_trimmed"].corners},
    }


TEMPLATE = "datasheet.md.j2"


def render(template_path, context):
    """The datasheet's text, with every variable the template names present in the context."""
    try:
        import jinja2
    except ImportError:
        raise DatasheetError("the jinja2 module is missing; install requirements.txt") from None
    template_path = pathlib.Path(template_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(template_path.parent), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False)
    environment.filters.update(significant=significant, signed=signed_range, limit=limit_text,
                               fmt=lambda value, spec: format(value, spec))
    try:
        text = environment.get_template(template_path.name).render(**context)
    except jinja2.TemplateNotFound:
        raise DatasheetError(f"the template {template_path} is missing") from None
    except jinja2.TemplateSyntaxError as error:
        raise DatasheetError(f"{template_path}:{error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise DatasheetError(f"{template_path}: {error.message}; the generator does not provide it") from None
    return re.sub(r"\n{3,}", "\n\n", text).rstrip() + "\n"


def document_context(runs, model, light, bench, core_size, logic_area, commit, cal_sample, cal_offset, pending,
                     offset_row, timing):
    """Every figure and table of the datasheet, for the template."""
    channel, core = runs
    width, height = core_size
    codes = model["residual"]["code"]
    linearity = model["linearity"]["current_ua"]
    open_rows = [f"`{result['row'].name}` ({result['status']})" for run in runs for result in run["rows"]
                 if result["status"] not in ("met", "stretch met", "reported")]
    items = [[title, f"`{key}`", reason] for title, entries in pending for key, reason in entries]
    return {
        "runs": [{"name": run["name"], "verdict": run["report"]["verdict"], "time": run["time"],
                  "command": run["command"]} for run in runs],
        "commit": commit,
        "conditions": conditions(channel["config"]),
        "corner_table": corner_table(channel["config"]),
        "spec_table": rows_table(runs, locked=True),
        "project_table": rows_table(runs, locked=False),
        "range_table": range_table(channel),
        "core": {"width": width, "height": height, "area": width * height},
        "logic_area": logic_area,
        "model": {**{key: model[key] for key in MODEL_KEYS}, "time": model["time"],
                  "linearity_from": significant(linearity.min()), "linearity_to": significant(linearity.max()),
                  "linearity_points": len(linearity), "code_min": int(codes.min()), "code_max": int(codes.max())},
        "trim_table": table(["Parameter", "Mean (mV)", "Sigma (mV)"],
                            [[f"`{name}`", significant(model["trim_mean"][name] * 1e3, 4),
                              significant(model["trim_sigma"][name] * 1e3, 3)] for name in model["trim_mean"]]),
        "fit_table": table(["Corner", "Rf (kOhm)", "Gain-bandwidth (MHz)", "Trim LSB (mV)"],
                           [[corner, significant(bench[corner]["parameters"]["rf"] / 1e3),
                             significant(bench[corner]["parameters"]["gbw"] / 1e6, 3),
                             significant(abs(bench[corner]["parameters"]["trim_bit0"]) * 1e3, 3)]
                            for corner in CORNERS if corner in bench]),
        "cal": {"sample": cal_sample, "offset": cal_offset},
        "light": light_figures(light, offset_row),
        "offset_row": {"name": offset_row.name, "limit": limit_text(offset_row), "unit": offset_row.unit},
        "open_rows": open_rows,
        "pending_table": table(["Group", "Item", "Reason"], items) if items else None,
        "integration": integration_figures(channel),
        "timing": timing,
    }


# MAIN
def read_timing(root, channel):
    """Cycle counts of the logic from its Icarus run, which must agree with the cal bench of the sign-off run."""
    try:
        run = timing_diagram.simulate(root)
    except timing_diagram.TimingError as error:
        raise DatasheetError(str(error)) from None
    signed = set(row_values(channel, "cal_cycles"))
    if signed != {run["cycles"]["done"]}:
        raise DatasheetError(f"the RTL raises done at edge {run['cycles']['done']}, but the cal bench of the "
                             f"{channel['name']} run counted {', '.join(significant(value) for value in sorted(signed))}")
    return run


# Each input of the datasheet, with the command that makes it and its time on 8 cores.
INPUTS = {
    "signoff/manpd/report.json": "make check (about 23 minutes)",
    "signoff/core/report.json": "make check (about 23 minutes)",
    "model/results.json": "make model CORNER=typ (about 4 minutes)",
    "gds/core_layout.png": "make layout (about 10 seconds)",
    "model/trim_residual.png": "make model CORNER=typ (about 4 minutes)",
}


def missing_inputs(build):
    missing = [(build / path, command) for path, command in INPUTS.items() if not (build / path).exists()]
    if missing:
        commands = list(dict.fromkeys(command for _, command in missing))
        # make check builds the layout on its way, so it is not named a second time.
        if any(command.startswith("make check") for command in commands):
            commands = [command for command in commands if not command.startswith("make layout")]
        raise DatasheetError(f"{', '.join(str(path) for path, _ in missing)} "
                             f"{'is' if len(missing) == 1 else 'are'} missing; run {', then '.join(commands)}")


def build_datasheet(build, doc, root=ROOT):
    build, doc = pathlib.Path(build), pathlib.Path(doc)
    missing_inputs(build)
    template = root / "doc" / TEMPLATE
    try:
        check_pins(template.read_text(), root)
    except OSError as error:
        raise DatasheetError(f"cannot read {template} ({error.strerror})") from None
    runs = [read_run(root / "signoff" / "manpd.toml", build, root), read_run(root / "signoff" / "core.toml", build, root)]
    channel, core = runs

    bench = read_model_bench(channel["folder"], run_corners(channel["config"]))
    model = read_model_results(build / "model")
    sample, trace_path = first_trace(channel["folder"] / "spec" / "cal")
    trace = read_trace(trace_path)
    offsets = channel["values"].get("offset_trimmed", [])
    cal_offset = [entry.value for entry in offsets if entry.corner == "typ" and entry.sample == sample]
    if len(cal_offset) != 1:
        raise DatasheetError(f"values.csv has no offset_trimmed at typ sample {sample}")

    width, height = gds_size(build / "gds" / "core.gds")
    signed = core["report"].get("figures", {}).get("core.area_um2")
    if signed is not None and not math.isclose(width * height, signed, abs_tol=0.5):
        raise DatasheetError(f"build/gds/core.gds covers {width * height:.1f} um2, but the core sign-off run "
                             f"measured {signed:.1f} um2; run signoff again")
    logic_area = flow_area(channel)

    # The run targets draw into build/, and only the datasheet brings their pictures into doc/.
    pictures = {build / "gds" / "core_layout.png": "make layout", build / "model" / "trim_residual.png": "make model"}
    for picture, command in pictures.items():
        if not picture.exists():
            raise DatasheetError(f"{picture} is missing; it is drawn by {command}")
    crossings = root / "doc" / "crossings.md"
    light = read_light_results(crossings)
    pending = read_pending(root / "signoff" / "pending")
    timing = read_timing(root, channel)

    # The text is rendered before anything is written too.
    offset_row = next(row for row in channel["config"]["rows"] if row.name == "offset_trimmed")
    text = render(template, document_context(
        runs, model, light, bench, (width, height), logic_area, git_commit(root),
        sample, cal_offset[0], pending, offset_row, timing["cycles"]))

    # Every input is read before anything is written, so a failure leaves the old datasheet whole.
    noise_row = next(row for row in channel["config"]["rows"] if row.name == "noise")
    try:
        plots.plot_dc_transfer(bench, doc / "dc_transfer.png")
        plots.plot_transimpedance(bench, doc / "transimpedance.png")
        plots.plot_input_noise(bench, doc / "input_noise.png", noise_row.high)
        plots.plot_calibration(trace, doc / "calibration.png")
    except ValueError as error:
        raise DatasheetError(f"cannot plot: {error}") from None
    for picture in pictures:
        shutil.copyfile(picture, doc / picture.name)
    timing_diagram.draw(timing, doc / "timing_diagram.png")
    (doc / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder of the sign-off and model results")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the datasheet and its plots")
    arguments = parser.parse_args(argv)
    try:
        build_datasheet(arguments.build, arguments.doc)
    except DatasheetError as error:
        sys.exit(f"make datasheet: {error}")
    print(f"datasheet: wrote {pathlib.Path(arguments.doc) / 'datasheet.md'}")


if __name__ == "__main__":
    main()
