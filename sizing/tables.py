import glob
import os
import shutil
import subprocess
import tempfile

import numpy as np

LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
DRAIN_VOLTS = (0.2, 0.5)
SWEEP_WIDTH_UM = 1.0  # one finger; wide single fingers carry more current per square in this kit
SWEEP_STEP = 0.005
SWEEP_STOP = 1.0
TEMPERATURE = 27.0
CACHE_NAME = "gmid_tables.npz"


class TableError(RuntimeError):
    pass


# KIT AND SIMULATOR

def kit_paths():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TableError("PDK_ROOT is not set; it must name the folder that contains ihp-sg13g2")
    tech = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(tech, "models")
    osdi = sorted(glob.glob(os.path.join(tech, "osdi", "*.osdi")))
    corner_lib = os.path.join(models, "cornerMOSlv.lib")
    if not os.path.isfile(corner_lib) or not osdi:
        raise TableError(
            f"IHP SG13G2 kit not found under PDK_ROOT={root}: need "
            f"{corner_lib} and the OSDI models in {tech}/osdi. "
            "Set PDK_ROOT to the folder that contains ihp-sg13g2.")
    return models, osdi


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise TableError("ngspice is not on PATH; the gm/ID tables need ngspice 40 or newer "
                         "with OSDI support.")
    return path


# SWEEP DECK

def device_names(kind):
    names = []
    for length in LENGTHS_UM:
        for vds in DRAIN_VOLTS:
            names.append((f"{kind}_l{length:g}_v{vds:g}".replace(".", "p"), length, vds))
    return names


def sweep_deck(models, data_file):
    lines = ["* sg13_lv gm/ID sweep",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".temp {TEMPERATURE:g}",
             "vgate gate 0 0",
             "egate gatep 0 gate 0 -1"]
    vectors = []

    # PMOS sits with source and bulk at ground and negative gate and drain, which
    # gives the same operating point as a device hung from vdd
    for kind, model, gate, sign in (("n", "sg13_lv_nmos", "gate", 1), ("p", "sg13_lv_pmos", "gatep", -1)):
        for name, length, vds in device_names(kind):
            lines.append(f"v{name} d{name} 0 {sign * vds:g}")
            lines.append(f"x{name} d{name} {gate} 0 0 {model} w={SWEEP_WIDTH_UM:g}u l={length:g}u ng=1")
            vectors.append(f"i(v{name})")

    lines += [".option reltol=1e-5",
              ".control",
              f"dc vgate 0 {SWEEP_STOP:g} {SWEEP_STEP:g}",
              f"wrdata {data_file} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_sweep():
    models, osdi = kit_paths()
    binary = ngspice_binary()
    with tempfile.TemporaryDirectory(prefix="gmid.") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            handle.writelines(f"osdi {path}\n" for path in osdi)
        data_file = os.path.join(folder, "sweep.dat")
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(sweep_deck(models, data_file))
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        result = subprocess.run([binary, "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(data_file):
            raise TableError("ngspice sweep failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        raw = np.loadtxt(data_file)
    gate = raw[:, 0]
    currents = np.abs(raw[:, 1::2])
    return gate, currents


# TABLES

def build_tables(gate, currents):
    tables = {}
    names = device_names("n") + device_names("p")
    if currents.shape[1] != len(names):
        raise TableError(f"sweep has {currents.shape[1]} devices, expected {len(names)}")
    for column, (name, length, vds) in enumerate(names):
        drain = currents[:, column]
        keep = drain > 1e-13
        gmid = np.gradient(np.log(drain[keep]), gate[keep])
        density = drain[keep] / (SWEEP_WIDTH_UM / length)
        tables[name] = np.vstack([gate[keep], density, gmid])
    return tables


def save_tables(tables, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    np.savez(path, **tables)


def load_tables(path):
    if not os.path.isfile(path):
        raise TableError(f"gm/ID table {path} is missing; run `python3 -m sizing` to build it")
    try:
        with np.load(path) as data:
            tables = {name: data[name] for name in data.files}
    except Exception as error:
        raise TableError(f"gm/ID table {path} is unreadable ({error}); delete it and rerun") from error
    expected = {name for name, _, _ in device_names("n") + device_names("p")}
    if set(tables) != expected:
        raise TableError(f"gm/ID table {path} does not hold the expected devices; delete it and rerun")
    for name, table in tables.items():
        if table.ndim != 2 or table.shape[0] != 3 or table.shape[1] < 10 or not np.all(np.isfinite(table)):
            raise TableError(f"gm/ID table {path} is garbled at {name}; delete it and rerun")
    return tables


def tables(cache_folder="build", refresh=False):
    path = os.path.join(cache_folder, CACHE_NAME)
    if not refresh and os.path.isfile(path):
        return load_tables(path)
    result = build_tables(*run_sweep())
    save_tables(result, path)
    return result


# LOOK-UP

class Curve:
    """gm/ID against ID/(W/L) for one device type, length and drain voltage."""

    def __init__(self, gate, density, gmid):
        order = np.argsort(density)
        self.gate = np.asarray(gate)[order]
        self.density = np.asarray(density)[order]
        self.gmid = np.asarray(gmid)[order]
        if self.density.size < 10 or not np.all(np.isfinite(self.gmid)):
            raise TableError("gm/ID curve is too short or holds non-numbers")

    def gmid_at(self, density):
        return np.interp(np.log(density), np.log(self.density), self.gmid)

    def density_at(self, gmid):
        # gm/ID falls monotonically with density above the weak-inversion plateau
        peak = int(np.argmax(self.gmid))
        falling_gmid = self.gmid[peak:][::-1]
        falling_log = np.log(self.density[peak:])[::-1]
        if gmid > falling_gmid[-1]:
            raise TableError(f"gm/ID {gmid:.1f} is above the weak-inversion limit {falling_gmid[-1]:.1f}")
        return float(np.exp(np.interp(gmid, falling_gmid, falling_log)))

    def vgs_at(self, density):
        return float(np.interp(np.log(density), np.log(self.density), self.gate))

    def weak_limit(self):
        return float(np.max(self.gmid))


def curve(table_set, kind, length_um, vds):
    name = f"{kind}_l{length_um:g}_v{vds:g}".replace(".", "p")
    if name not in table_set:
        raise TableError(f"no gm/ID table for {kind} at L = {length_um:g} um, VDS = {vds:g} V")
    gate, density, gmid = table_set[name]
    return Curve(gate, density, gmid)
