import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402

HEADER = "name,vos_zero,trim_bit0,trim_bit1,trim_bit2,trim_bit3,trim_bit4,trim_bit5,trim_centre\n"
WEIGHTS = ",-0.55e-3,-1.1e-3,-2.2e-3,-4.4e-3,-8.8e-3,-17.6e-3,0.275e-3\n"


def trim(vos_zero):
    parameters = {"vos_zero": vos_zero, "trim_centre": 0.275e-3}
    parameters.update({f"trim_bit{bit}": -0.55e-3 * 2 ** bit for bit in range(6)})
    return parameters


def write_cases(tmp_path, text):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    return path


# EXPECTED CODE
def test_code_known_by_hand():
    # 19.1 mV at code 0 with 0.275 mV of centring: code 35 leaves +0.125 mV, code 36 leaves -0.425 mV.
    assert logic_bench.expected_code(trim(19.1e-3)) == 35


def test_swapped_sign_mirrors_about_mid_scale():
    # +1.5 mV and -1.5 mV about code 32 (17.6 mV at code 0)
    assert logic_bench.expected_code(trim(17.6e-3 + 1.5e-3)) == 35
    assert logic_bench.expected_code(trim(17.6e-3 - 1.5e-3)) == 29


def test_ends_of_the_span():
    assert logic_bench.expected_code(trim(40e-3)) == 63
    assert logic_bench.expected_code(trim(34.397e-3)) == 63
    assert logic_bench.expected_code(trim(34.353e-3)) == 62
    assert logic_bench.expected_code(trim(0.297e-3)) == 1
    assert logic_bench.expected_code(trim(0.253e-3)) == 0
    assert logic_bench.expected_code(trim(-5e-3)) == 0


def test_committed_cases_reach_both_ends():
    codes = [logic_bench.expected_code(parameters) for _, parameters in logic_bench.read_cases(logic_bench.CASES)]
    assert 0 in codes and 63 in codes and 31 in codes and 32 in codes


# CASES
def test_cases_are_read(tmp_path):
    path = write_cases(tmp_path, HEADER + "mid_zero,17.6e-3" + WEIGHTS + "low,-5e-3" + WEIGHTS)
    cases = logic_bench.read_cases(path)
    assert [name for name, _ in cases] == ["mid_zero", "low"]
    assert cases[0][1]["vos_zero"] == pytest.approx(17.6e-3)
    assert cases[1][1]["trim_bit5"] == pytest.approx(-17.6e-3)


@pytest.mark.parametrize("text, message", [
    (HEADER + "mid_zero,17.6m" + WEIGHTS, "not a number"),
    (HEADER + "mid_zero,nan" + WEIGHTS, "not a number"),
    (HEADER + "mid_zero," + WEIGHTS, "not a number"),
    (HEADER + "mid_zero,17.6e-3,-0.55e-3\n", "fields"),
    (HEADER.replace(",trim_centre", "") + "mid_zero,17.6e-3" + WEIGHTS.rsplit(",", 1)[0] + "\n", "no column trim_centre"),
    (HEADER.replace("trim_centre", "trim_centre,gbw") + "mid_zero,17.6e-3" + WEIGHTS.strip() + ",1e6\n", "unknown"),
    (HEADER + "mid zero,17.6e-3" + WEIGHTS, "plain word"),
    (HEADER + "twice,17.6e-3" + WEIGHTS + "twice,1e-3" + WEIGHTS, "listed twice"),
    (HEADER + "swapped,17.6e-3" + WEIGHTS.replace("-17.6e-3", "17.6e-3"), "must be negative"),
    (HEADER, "no case"),
    ("", "empty"),
])
def test_bad_cases_fail(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        logic_bench.read_cases(write_cases(tmp_path, text))


def test_missing_cases_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        logic_bench.read_cases(tmp_path / "absent.csv")


# FIGURES
OUTPUT = """t_done              =  3.915039e-04
finished = 1
cycles_to_done = 387
code = 32
offset_after_mv = -0.1248
"""


def test_figures_are_read():
    figures = logic_bench.read_figures(OUTPUT, logic_bench.FIGURES)
    assert figures == {"finished": 1, "cycles_to_done": 387, "code": 32, "offset_after_mv": -0.1248}


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("code = 32", "code = 3x"), "not a number"),
    (OUTPUT.replace("code = 32", "code = nan"), "not a number"),
    (OUTPUT.replace("code = 32\n", ""), "no code"),
    (OUTPUT + "code = 33\n", "twice"),
    ("", "no finished"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        logic_bench.read_figures(text, logic_bench.FIGURES)


def test_fractional_code_fails():
    figures = logic_bench.read_figures(OUTPUT.replace("code = 32", "code = 32.5"), logic_bench.FIGURES)
    with pytest.raises(BenchError, match="whole number"):
        logic_bench.judge("mid_zero", trim(17.6e-3), figures)


# VERDICT
def test_verdicts():
    figures = {"finished": 1, "cycles_to_done": 387, "code": 32, "offset_after_mv": -0.125}
    assert logic_bench.judge("mid_zero", trim(17.6e-3), figures)[0] is False
    assert logic_bench.judge("mid_zero", trim(17.6e-3), dict(figures, code=31))[0] is True
    assert logic_bench.judge("mid_zero", trim(17.6e-3), dict(figures, cycles_to_done=401))[0] is True
    missed, line = logic_bench.judge("mid_zero", trim(17.6e-3), dict(figures, finished=0, cycles_to_done=0))
    assert missed and "no done" in line


# TOOLS AND FILES
def test_missing_tool_fails():
    with pytest.raises(BenchError, match="no_such_simulator is not on PATH"):
        logic_bench.check_tools(["no_such_simulator"])


def test_missing_library_fails(monkeypatch):
    monkeypatch.setattr(logic_bench, "OSDI", logic_bench.CASES)
    monkeypatch.setattr(logic_bench, "COSIM", logic_bench.ROOT / "build" / "cosim" / "absent.so")
    with pytest.raises(BenchError, match="absent.so is missing; run make cosim"):
        logic_bench.check_files()


def test_missing_model_fails(monkeypatch):
    monkeypatch.setattr(logic_bench, "OSDI", logic_bench.ROOT / "build" / "model" / "absent.osdi")
    with pytest.raises(BenchError, match="absent.osdi is missing; run openvaf"):
        logic_bench.check_files()
