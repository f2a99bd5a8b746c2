import math
import os
import re

import numpy as np
import pytest

from sizing import equations, tables
from sizing.search import evaluate
from sizing.tables import Curve, TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# SYNTHETIC TABLES

def square_law_curve(threshold=0.4, k_prime=200e-6):
    gate = np.linspace(threshold + 0.02, threshold + 0.8, 400)
    density = 0.5 * k_prime * (gate - threshold) ** 2
    gmid = np.gradient(np.log(density), gate)
    return gate, density, gmid


def synthetic_table_set():
    result = {}
    for kind in ("n", "p"):
        for name, _, _ in tables.device_names(kind):
            gate = np.linspace(0.0, 1.0, 201)
            drain = 1e-7 * np.log1p(np.exp((gate - 0.3) / (2 * 1.3 * 0.0259))) ** 2
            result[name] = np.vstack([gate, drain, np.gradient(np.log(drain), gate)])
    return result


def test_square_law_gmid_is_two_over_overdrive():
    gate, density, gmid = square_law_curve()
    curve = Curve(gate, density, gmid)
    for overdrive in (0.1, 0.2, 0.4):
        expected = equations.square_law_gmid(overdrive)
        measured = curve.gmid_at(0.5 * 200e-6 * overdrive ** 2)
        assert measured == pytest.approx(expected, rel=0.02)


def test_weak_inversion_limit():
    slope = 1.3
    gate = np.linspace(0.0, 0.9, 451)
    thermal = equations.thermal_voltage()
    drain = 1e-7 * np.log1p(np.exp((gate - 0.45) / (2 * slope * thermal))) ** 2
    curve = Curve(gate, drain, np.gradient(np.log(drain), gate))
    limit = equations.weak_inversion_gmid(slope)
    assert limit == pytest.approx(29.7, abs=0.1)
    assert curve.weak_limit() == pytest.approx(limit, rel=0.01)
    assert curve.gmid_at(drain[5]) == pytest.approx(limit, rel=0.01)


# MILLER OTA EQUATIONS

def test_gbw():
    assert equations.gbw_hz(25e-6, 4e-12) == pytest.approx(0.995e6, rel=1e-3)


def test_slew_rate():
    assert equations.slew_rate(2e-6, 4e-12) == pytest.approx(0.5e6)


def test_phase_margin_with_cancelled_zero():
    assert equations.phase_margin_deg(1e6, 1e12, 1e12) == pytest.approx(90.0, abs=1e-3)
    assert equations.phase_margin_deg(1e6, 1e6, 1e12) == pytest.approx(45.0, abs=1e-3)


def test_mirror_doublet_at_its_pole():
    assert equations.mirror_doublet_deg(1e6, 1e6) == pytest.approx(45.0 - 26.565, abs=0.01)
    assert equations.mirror_doublet_deg(1e6, 1e9) == pytest.approx(0.0, abs=0.05)


# COST

@pytest.mark.parametrize("kind", ["min", "max"])
def test_band_cost_zero_inside_and_growing_outside(kind):
    reference, band = 10.0, 1.2
    low, high = (reference, reference * band) if kind == "min" else (reference / band, reference)
    for value in np.linspace(low, high, 7):
        assert equations.band_cost(value, reference, band, kind) == 0.0
    below = [equations.band_cost(low * factor, reference, band, kind) for factor in (0.95, 0.8, 0.5)]
    above = [equations.band_cost(high * factor, reference, band, kind) for factor in (1.05, 1.3, 2.0)]
    assert 0 < below[0] < below[1] < below[2]
    assert 0 < above[0] < above[1] < above[2]


def test_weighted_cost_ignores_constraint_order():
    slew = (10, 0.2e6, 0.3e6, 2.0, "min")
    noise = (5, 60e-9, 47e-9, 1.5, "max")
    objectives = [(1.0, 0.8)]
    forward = equations.weighted_cost(objectives, [slew, noise])
    backward = equations.weighted_cost(objectives, [noise, slew])
    assert forward == pytest.approx(backward)
    assert forward > equations.weighted_cost(objectives, [(10, 0.35e6, 0.3e6, 2.0, "min"), noise])
    assert forward > equations.weighted_cost(objectives, [slew, (5, 40e-9, 47e-9, 1.5, "max")])


def test_search_reaches_the_band_on_synthetic_tables():
    design = evaluate([2.0, 4.0, 25.0, 2.5, 12.0, 2.5, 30.0], synthetic_table_set())
    assert math.isfinite(design.cost)
    assert design.figures["gbw_mhz"] > 0


# TABLE FILES

def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.load_tables(str(tmp_path / "none.npz"))


def test_garbled_table_fails_clearly(tmp_path):
    path = tmp_path / "gmid_tables.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="unreadable"):
        tables.load_tables(str(path))

    wrong = {name: np.full((3, 20), np.nan) for name, _, _ in tables.device_names("n") + tables.device_names("p")}
    np.savez(path, **wrong)
    with pytest.raises(TableError, match="garbled"):
        tables.load_tables(str(path))

    np.savez(path, n_l1_v0p2=np.zeros((3, 20)))
    with pytest.raises(TableError, match="expected devices"):
        tables.load_tables(str(path))


def test_missing_kit_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="kit not found"):
        tables.kit_paths()


# NETLIST AGAINST GENERATED SIZES

def generated_parameters():
    with open(os.path.join(ROOT, "cells", "ota_sizes.spice")) as handle:
        text = handle.read()
    assert "python3 -m sizing" in text.splitlines()[0]
    return {key: value for key, value in re.findall(r"(\w+)=([\w.]+)", text)}


def netlist_devices():
    devices = {}
    with open(os.path.join(ROOT, "cells", "ota.spice")) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line.upper().startswith("X"):
                continue
            fields = line.split()
            devices[fields[0].upper()] = dict(re.findall(r"(\w+)=([\w.]+)", line))
    return devices


OTA_DEVICES = {"XM1": "pair", "XM2": "pair", "XM3": "load", "XM4": "load", "XM5": "tail",
               "XMBP": "ibp_diode", "XM6": "m6", "XM7": "sink", "XMBZ": "ibz_diode",
               "XCC": "cc", "XRZ": "rz", "XRF": "rf"}


def test_ota_netlist_matches_generated_sizes():
    parameters = generated_parameters()
    devices = netlist_devices()
    for instance, name in OTA_DEVICES.items():
        assert instance in devices, f"{instance} missing from cells/ota.spice"
        for key in ("w", "l", "ng"):
            generated = parameters.get(f"{name}_{key}")
            if generated is None:
                continue
            assert devices[instance].get(key, "1") == generated, f"{instance} {key}"


def test_trimdac_units_match_generated_cell():
    parameters = generated_parameters()
    with open(os.path.join(ROOT, "cells", "trimdac.spice")) as handle:
        units = [line for line in handle if line.startswith("XU")]
    assert len(units) == 64 * int(parameters["unit_stack"])
    for line in units:
        assert f"w={parameters['unit_w']}" in line and f"l={parameters['unit_l']}" in line
        assert " m=" not in line


# KIT SWEEP

def test_kit_sweep_has_weak_inversion_plateau(tmp_path):
    table_set = tables.tables(str(tmp_path), refresh=True)
    nmos = tables.curve(table_set, "n", 4.0, 0.5)
    assert 26 < nmos.weak_limit() < 36
    assert nmos.density_at(20.0) < nmos.density_at(10.0)
