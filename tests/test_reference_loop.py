import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "reference_loop")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import reference_loop  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_follower_gate_moves_to_the_break_node():
    opened = reference_loop.open_follower(case("bias.spice")).splitlines()
    assert opened[0] == ".subckt bias_open vdd vss ibp ibz d1 d1_break"
    assert "xm6 pc d1_break ng vss sg13_lv_nmos w=2u l=2u" in opened
    assert opened[-1] == ".ends"


def test_other_lines_stay_as_they_were():
    original = reference_loop.subcircuit(case("bias.spice"), "bias")
    opened = reference_loop.open_follower(case("bias.spice")).splitlines()
    changed = [index for index, (old, new) in enumerate(zip(original, opened)) if old != new]
    assert len(opened) == len(original)
    assert changed == [0, original.index("xm6 pc d1 ng vss sg13_lv_nmos w=2u l=2u")]


def test_cascode_gates_on_d1_stay_on_the_return_side():
    opened = reference_loop.open_follower(case("bias.spice"))
    assert "xmc1 d1 d1 m1d vss" in opened
    assert "xmc2 pg d1 m2d vss" in opened


@pytest.mark.parametrize("name, words", [("no_follower.spice", "no device"),
                                         ("two_followers.spice", "more than one"),
                                         ("garbled.spice", "no subcircuit"),
                                         ("no_ends.spice", "no .ends")])
def test_bad_netlists_fail_clearly(name, words):
    with pytest.raises(reference_loop.LoopError, match=words):
        reference_loop.open_follower(case(name))


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "reference_loop.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "reference_loop.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr
