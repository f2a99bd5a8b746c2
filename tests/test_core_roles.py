import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import core_roles  # noqa: E402
import noise_shares  # noqa: E402


def roles(name):
    return core_roles.core_roles((CASES / "core_roles" / name).read_text())


def test_schematic_roles_follow_the_connections():
    found = roles("schematic.spice")
    expected = {"xota.xm1": "pair", "xota.xm2": "pair", "xota.xm3": "load", "xota.xm4": "load",
                "xota.xm5": "tail", "xota.xm6": "m6", "xota.xm7": "sink", "xota.xmbp": "ibp_diode",
                "xota.xmbz": "ibz_diode", "xota.xcc": "cc", "xota.xrz": "rz", "xota.xrf": "rf",
                "xdac.xi0": "dac", "xdac.xsa0": "dac", "xdac.xsb0": "dac", "xdac.xu0_0_0": "dac",
                "xdac.xu0_0_1": "dac"}
    assert found == expected


def test_extracted_roles_follow_the_connections():
    found = roles("extracted.spice")
    expected = {"x0": "pair", "x1": "pair", "x2": "pair", "x3": "load", "x4": "load", "x5": "m6",
                "x6": "sink", "x7": "sink", "x8": "tail", "x9": "ibp_diode", "x10": "ibz_diode",
                "x11": "dac", "x12": "dac", "x13": "dac", "x14": "dummy", "x15": "dac", "x16": "cc",
                "x17": "rz", "x18": "rf", "x19": "rf"}
    assert found == expected


def test_diode_fingers_with_drain_and_source_swapped_keep_their_role():
    text = (CASES / "core_roles" / "extracted.spice").read_text().replace(
        "X9 ibp ibp vss", "X9 vss ibp ibp").replace("X10 ibz ibz vss", "X10 vss ibz ibz")
    found = core_roles.core_roles(text)
    assert found["x9"] == "ibp_diode" and found["x10"] == "ibz_diode"


def test_inner_devices_of_a_kit_cell_take_its_role():
    found = roles("schematic.spice")
    assert core_roles.role_of("xdac.xi0.xn0.nsg13_lv_nmos", found) == "dac"
    assert core_roles.role_of("xota.xm6.nsg13_lv_pmos", found) == "m6"
    assert core_roles.role_of("xother.xm1", found) is None


def test_a_resistor_on_a_device_net_is_no_feedback_strip():
    text = (CASES / "core_roles" / "extracted.spice").read_text().replace(
        "X15 a_70_80# code0", "X15 a_90_10# code0")
    found = core_roles.core_roles(text)
    assert found["x18"] == "rz" and found["x19"] == "rz"


def test_missing_core_fails():
    with pytest.raises(core_roles.NetlistError, match="no subcircuit 'core'"):
        core_roles.core_roles(".subckt ota a b\nXM1 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_garbled_netlist_fails():
    with pytest.raises(core_roles.NetlistError):
        core_roles.core_roles("+ w=1u\n\x00\x17 garbage\n")


def test_wrong_port_count_fails():
    text = (CASES / "core_roles" / "schematic.spice").read_text().replace(
        "XDAC vdd vss ibz code0 cal trima trimb trimdac", "XDAC vdd vss ibz code0 trima trimb trimdac")
    with pytest.raises(core_roles.NetlistError, match="ports"):
        core_roles.core_roles(text)


# NOISE SHARES
def test_noise_shares_of_known_totals():
    result = noise_shares.shares((CASES / "noise_totals.txt").read_text(), roles("schematic.spice"))
    assert result["pair"] == pytest.approx(25.0)
    assert result["load"] == pytest.approx(26.0)
    assert result["dac"] == pytest.approx(5.0)
    assert result["rf"] == pytest.approx(36.0)


def test_noise_shares_of_an_extracted_core():
    result = noise_shares.shares((CASES / "noise_totals_extracted.txt").read_text(), roles("extracted.spice"))
    assert result["pair"] == pytest.approx(25.0)
    assert result["load"] == pytest.approx(25.0)
    assert result["dac"] == pytest.approx(4.0)
    assert result["rf"] == pytest.approx(36.0)


def test_noise_shares_without_a_total_fail():
    text = (CASES / "noise_totals.txt").read_text().replace("inoise_total = 1.000000e-09\n", "")
    with pytest.raises(ValueError, match="inoise_total"):
        noise_shares.shares(text, roles("schematic.spice"))


def test_noise_shares_with_a_garbled_total_fail():
    text = (CASES / "noise_totals.txt").read_text().replace("inoise_total = 1.000000e-09", "inoise_total = nan")
    with pytest.raises(ValueError, match="inoise_total"):
        noise_shares.shares(text, roles("schematic.spice"))


def test_noise_shares_without_the_dac_fail():
    text = "\n".join(line for line in (CASES / "noise_totals.txt").read_text().splitlines() if "xdac" not in line)
    with pytest.raises(ValueError, match="dac"):
        noise_shares.shares(text, roles("schematic.spice"))


def test_noise_shares_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="noise shares"):
        noise_shares.main(["noise_shares.py", str(tmp_path)])
