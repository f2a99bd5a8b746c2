import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "core_roles"
sys.path.insert(0, str(ROOT / "benches"))

import core_roles  # noqa: E402
import stage_currents  # noqa: E402


def test_extracted_fingers_are_summed_by_magnitude():
    roles = core_roles.core_roles((CASES / "extracted.spice").read_text())
    assert stage_currents.current_sum(roles, "sink") == (
        "abs(@n.xcore.x6.nsg13_lv_nmos[ids]) + abs(@n.xcore.x7.nsg13_lv_nmos[ids])")
    assert stage_currents.current_sum(roles, "m6") == "abs(@n.xcore.x5.nsg13_lv_pmos[ids])"


def test_schematic_devices_keep_their_path():
    deck = stage_currents.deck("header.spice", "cells.spice", (CASES / "schematic.spice").read_text())
    assert "let i_m6_ua = (abs(@n.xcore.xota.xm6.nsg13_lv_pmos[ids])) * 1e6" in deck
    assert "let i_sink_ua = (abs(@n.xcore.xota.xm7.nsg13_lv_nmos[ids])) * 1e6" in deck


def test_core_without_a_sink_fails():
    text = (CASES / "schematic.spice").read_text().replace("XM7 out ibp", "XM7 out ibz")
    roles = core_roles.core_roles(text)
    with pytest.raises(stage_currents.StageError, match="no sink"):
        stage_currents.current_sum(roles, "sink")


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stage_currents.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(os.urandom(300).replace(b"\n", b" "))
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stage_currents.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "stage_currents:" in result.stderr
