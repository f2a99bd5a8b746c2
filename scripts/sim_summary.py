import pathlib
import sys

from make_checks import CheckError, read_config

# signoff sim holds every row at the corners it is given, so a row that the specification sets at one
# corner alone (transimpedance_typ) is judged and may miss elsewhere. This sorts the misses of the
# run's table into those and the rest, and the exit status follows the rest.


def rows_by_about(config_path):
    rows = {}
    for data in read_config(config_path):
        for row in data.get("spec", []):
            rows[row["about"]] = row
    return rows


def read_table(path):
    """(about, where, status) of each line of signoff's table.md."""
    if not path.is_file():
        raise CheckError(f"signoff sim wrote no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CheckError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Where", "Status"):
        if column not in header:
            raise CheckError(f"{path} has no column {column}")
    entries = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CheckError(f"{path}: cannot read the line {line!r}")
        entry = dict(zip(header, cells))
        entries.append((entry["Row"], entry["Where"], entry["Status"]))
    return entries


def summary(config_path, corner_text, table_path, benches):
    corners = set(corner_text.split(","))
    rows = rows_by_about(config_path)
    elsewhere, stretch, missed = [], [], []
    for about, where, status in read_table(table_path):
        if status.startswith(("met", "measured")):
            continue
        row = rows.get(about)
        if row is None:
            raise CheckError(f"{table_path}: no row of {config_path} is about '{about}'")
        if status.startswith("not measured") and row["figure"].split(".")[0] not in benches:
            continue
        own = row.get("corners")
        if own and not corners & set(own):
            elsewhere.append(f"{row['name']} ({'/'.join(own)})")
        elif row.get("stretch"):
            stretch.append(row["name"])
        else:
            missed.append(f"{row['name']} ({status}, worst at {where})")
    where = ", ".join(sorted(corners))
    if elsewhere:
        text = (f"at {where}, {len(elsewhere)} rows meant for other corners alone were judged here anyway and "
                f"missed: {', '.join(elsewhere)}")
    else:
        text = f"at {where}, no row meant for another corner alone missed"
    if stretch:
        text += f"; stretch rows missed, gating nothing: {', '.join(stretch)}"
    if missed:
        return f"{text}; these missed as well: {'; '.join(missed)}", False
    return f"{text}; nothing else missed", True


def main(argv):
    if len(argv) < 6:
        raise SystemExit("usage: sim_summary.py CONFIG CORNER RUN_FOLDER SIGNOFF_STATUS BENCH...")
    config_path, corner_text, folder, status = argv[1:5]
    status = int(status)
    try:
        text, clean = summary(config_path, corner_text, pathlib.Path(folder) / "spec" / "table.md", set(argv[5:]))
    except CheckError as error:
        print(f"make sim: {error}", file=sys.stderr)
        sys.exit(status or 1)
    print(f"make sim: {text}")
    if not clean:
        sys.exit(status or 1)
    if status and "judged here anyway" not in text and "stretch rows" not in text:
        print(f"make sim: signoff sim exited with {status}, yet its table shows no miss; see its output above",
              file=sys.stderr)
        sys.exit(status)
    sys.exit(0)


if __name__ == "__main__":
    main(sys.argv)
