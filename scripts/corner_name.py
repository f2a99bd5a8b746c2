"""Stops `make sim` early, with a plain message, when CORNER names no corner of the configuration."""
import pathlib
import sys
import tomllib


def corner_names(config_path):
    names = []
    pending = [pathlib.Path(config_path)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise SystemExit(f"corner check: no configuration at {path}")
        data = tomllib.loads(path.read_text())
        names += [corner["name"] for corner in data.get("corner", [])]
        include = data.get("include")
        if include:
            pending += [pathlib.Path(item) for item in ([include] if isinstance(include, str) else include)]
    return names


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: corner_name.py CONFIG CORNER")
    known = corner_names(argv[1])
    for name in argv[2].split(","):
        if name not in known:
            raise SystemExit(f"make sim: there is no corner '{name}'; the corners are {', '.join(known)}")


if __name__ == "__main__":
    main(sys.argv)
