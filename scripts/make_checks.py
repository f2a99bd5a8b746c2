import argparse
import os
import pathlib
import sys
import tomllib

# ngspice takes `.option seed` up to 2**31 - 1 and skips a larger one with a warning (the draw then
# follows the clock), so every sample seed SEED * 10000 + k must stay below it.
SEED_STRIDE = 10000
SEED_CEILING = 2**31 - 1
KIT_PARTS = ("libs.tech/ngspice/models", "libs.tech/klayout", "libs.ref/sg13g2_stdcell")


class CheckError(Exception):
    pass


# CONFIGURATION
def read_config(config_path):
    """Every table of a configuration and of the files it includes, in the order they are read."""
    tables = []
    pending = [pathlib.Path(config_path)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise CheckError(f"no configuration at {path}")
        data = tomllib.loads(path.read_text())
        tables.append(data)
        include = data.get("include")
        if include:
            pending += [pathlib.Path(item) for item in ([include] if isinstance(include, str) else include)]
    return tables


def corner_names(config_path):
    return [corner["name"] for data in read_config(config_path) for corner in data.get("corner", [])]


def check_corners(target, config_path, text, single):
    known = corner_names(config_path)
    names = text.split(",")
    if single and len(names) != 1:
        raise CheckError(f"make {target}: CORNER takes one corner, not '{text}'; the corners are {', '.join(known)}")
    for name in names:
        if name not in known:
            raise CheckError(f"make {target}: there is no corner '{name}'; the corners are {', '.join(known)}"
                             + ("" if single else ", and CORNER=typ,slow runs several"))


# SEED
def highest_seed(samples):
    return (SEED_CEILING - samples) // SEED_STRIDE


def check_seed(target, text, samples):
    top = highest_seed(samples)
    mapping = (f"seed S draws the mismatch samples S*{SEED_STRIDE}+1 to S*{SEED_STRIDE}+{samples}, "
               f"and ngspice takes sample seeds up to {SEED_CEILING}")
    if not text.isdigit() or (len(text) > 1 and text.startswith("0")):
        raise CheckError(f"make {target}: SEED must be a whole number from 1 to {top}, not '{text}'")
    if not 1 <= int(text) <= top:
        raise CheckError(f"make {target}: SEED must be from 1 to {top}, not {text}; {mapping}")


# KIT AND FLOW
def check_kit(target, environ):
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError(f"make {target}: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2 "
                         "(for example PDK_ROOT=/opt/pdk)")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    missing = [part for part in KIT_PARTS if not (kit / part).is_dir()]
    if missing:
        raise CheckError(f"make {target}: PDK_ROOT={root} holds no IHP SG13G2 kit; searched {kit} for "
                         f"{', '.join(missing)}. Nothing was built or removed.")


def check_flow(target, environ):
    home = environ.get("FLOW_HOME", "")
    if not home:
        raise CheckError(f"make {target}: FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder "
                         "(for example FLOW_HOME=/opt/orfs/flow)")
    if not (pathlib.Path(home) / "Makefile").is_file():
        raise CheckError(f"make {target}: FLOW_HOME={home} holds no flow Makefile; searched {home}/Makefile")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="make_checks.py", description="Checks a make target's values before any run")
    parser.add_argument("target", help="the make target, for the message")
    parser.add_argument("--corner", nargs=2, metavar=("CONFIG", "CORNER"), help="corners of the configuration")
    parser.add_argument("--one-corner", action="store_true", help="CORNER must name exactly one corner")
    parser.add_argument("--seed", nargs=2, metavar=("SEED", "SAMPLES"), help="a seed drawing this many samples")
    parser.add_argument("--kit", action="store_true", help="PDK_ROOT holds the IHP SG13G2 kit")
    parser.add_argument("--flow", action="store_true", help="FLOW_HOME holds OpenROAD-flow-scripts")
    arguments = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        if arguments.corner:
            check_corners(arguments.target, *arguments.corner, arguments.one_corner)
        if arguments.seed:
            check_seed(arguments.target, arguments.seed[0], int(arguments.seed[1]))
        if arguments.kit:
            check_kit(arguments.target, environ)
        if arguments.flow:
            check_flow(arguments.target, environ)
    except CheckError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
