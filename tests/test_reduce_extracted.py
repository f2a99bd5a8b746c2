import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "benches")]

import reduce_extracted  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core vdd vss inp inn out ibp ibz trima trimb code0
X0 trima inn net_tail vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=4u pre_layout=0
X1 net_tail inn trima vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=4u pre_layout=0
X2 out ibp vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=1u l=8u pre_layout=0
X3 vss ibp out vss sg13_lv_nmos ad=5p pd=10u as=1p ps=2u w=1u l=8u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=9n ps=9m w=1u l=8u pre_layout=0
X5 ibz ibz ibz vss sg13_lv_nmos ad=1p pd=2u as=4p ps=8u w=0.5u l=8u pre_layout=0
X6 ibz ibz ibz vss sg13_lv_nmos ad=1p pd=2u as=0 ps=0 w=0.5u l=8u pre_layout=0
X7 ibz ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u pre_layout=0
X8 vss ibz ibz vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u pre_layout=0
X9 net_unit ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u pre_layout=0
X10 trima code0 net_unit vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u pre_layout=0
X11 comp trimb cap_cmim w=49.6u l=49.6u
Rfloat0 net_open 0 1e15
C0 out vss 1.2e-14
.ends core
"""


def devices(text):
    return [line for line in text if line.startswith("X")]


def reduced(merged_roles=(), text=NETLIST):
    return reduce_extracted.reduce(text.splitlines(keepends=True), merged_roles)


# KNOWN ANSWER
def test_matched_fingers_stay_as_magic_wrote_them():
    out, count = reduced()
    assert count == {"in": 11, "dropped": 1, "fingers": 2, "merged": 1, "out": 9}
    kept = NETLIST.splitlines()
    for name in ("X0", "X1", "X2", "X3", "X7", "X8", "X9", "X10"):
        line = next(line for line in kept if line.startswith(name + " "))
        assert line in out
    assert not any(line.startswith("X4 ") or line.startswith("X6 ") for line in out)


def test_dummies_merge_with_their_areas_averaged():
    out, _ = reduced()
    line = next(line for line in out if line.startswith("X5 "))
    assert line == ("X5 ibz ibz ibz vss sg13_lv_nmos ad=1e-12 as=2e-12 pd=2e-06 ps=4e-06 "
                    "w=0.5u l=8u pre_layout=0 m=2")


def test_named_role_merges_and_swaps_flipped_areas():
    out, count = reduced(("sink",))
    assert count["out"] == 8
    line = next(line for line in out if line.startswith("X2 "))
    assert line == ("X2 out ibp vss vss sg13_lv_nmos ad=1e-12 as=4e-12 pd=2e-06 ps=8e-06 "
                    "w=1u l=8u pre_layout=0 m=2")
    assert not any(line.startswith("X3 ") for line in out)


def test_order_and_other_lines_are_kept():
    out, _ = reduced()
    assert out[:2] == ["* core, extracted by Magic", ".subckt core vdd vss inp inn out ibp ibz trima trimb code0"]
    assert [line.split()[0] for line in devices(out)] == ["X0", "X1", "X2", "X3", "X5", "X7", "X8", "X9", "X10",
                                                          "X11"]
    assert out[-3:] == ["Rfloat0 net_open 0 1e15", "C0 out vss 1.2e-14", ".ends core"]


# MUST STAY SEPARATE
def test_other_roles_stay_separate_when_one_is_named():
    out, _ = reduced(("sink",))
    for name in ("X0", "X1", "X7", "X8"):
        assert sum(line.startswith(name + " ") for line in out) == 1
    assert not any("m=" in line for line in out if line.split()[0] in ("X0", "X1", "X7", "X8"))


def test_fingers_of_a_named_role_on_other_nets_stay_separate():
    text = NETLIST.replace("X3 vss ibp out vss", "X3 vss ibp net_other vss")
    out, count = reduced(("tail", "sink"), text)
    assert count["out"] == 9
    assert not any(line.startswith("X2 ") and "m=" in line for line in out)


# BROKEN INPUT
@pytest.mark.parametrize("change, message", [
    (("X2 out ibp vss vss sg13_lv_nmos", "X2 out ibp vss sg13_lv_nmos"), "X2 has 3 nets before sg13_lv_nmos"),
    (("pre_layout=0\nX3", "pre_layout\nX3"), "line 5: unexpected field 'pre_layout'"),
    (("X7 ibz ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u l=8u",
      "X7 ibz ibz vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.5u"), "line 10: MOS device without l"),
    (("X0 trima", "+ X0 trima"), "continuation lines"),
    (("w=1u l=4u pre_layout=0\nX1", "w=1u l=4u m=2\nX1"), "not expected to carry m"),
    ((".ends core\n", ""), "ends inside a subcircuit"),
])
def test_garbled_netlist_fails(change, message):
    text = NETLIST.replace(*change)
    assert text != NETLIST
    with pytest.raises(ValueError, match=message):
        reduced((), text)


def test_device_outside_a_subcircuit_fails():
    with pytest.raises(ValueError, match="outside a subcircuit"):
        reduced((), "X0 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no MOS device"):
        reduced((), ".subckt core a b\nC0 a b 1f\n.ends\n")


def test_unknown_role_fails():
    with pytest.raises(ValueError, match="no such role: m6b"):
        reduced(("m6b",))


def test_command_reports_counts_and_errors(tmp_path):
    source = tmp_path / "core_magic.spice"
    target = tmp_path / "core_reduced.spice"
    script = str(ROOT / "layout" / "reduce_extracted.py")
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, script, str(source), str(target)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "11 MOS devices in, 1 shorted dummies dropped, 2 fingers merged into 1 (dummy), 9 out" in result.stdout
    assert len(devices(target.read_text().splitlines())) == 10

    source.write_text(NETLIST.replace("X9 net_unit ibz vss vss", "X9 net_unit ibz vss"))
    result = subprocess.run([sys.executable, script, str(source), str(target)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "reduce_extracted: line 12: X9 has 3 nets" in result.stderr
