import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT / "benches")]

import logic_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402

HEADER = "name,vos_zero,vos_range,trim_bit0,trim_bit1,trim_bit2,trim_bit3,trim_bit4,trim_bit5,trim_centre,range,range_edge,range_width\n"
WEIGHTS = ",0,-0.55e-3,-1.1e-3,-2.2e-3,-4.4e-3,-8.8e-3,-17.6e-3,0.275e-3,0,,\n"


def trim(vos_zero, vos_range=0.0):
    parameters = {"vos_zero": vos_zero, "vos_range": vos_range, "trim_centre": 0.275e-3}
    parameters.update({f"trim_bit{bit}": -0.55e-3 * 2 ** bit for bit in range(6)})
    return parameters


def case(vos_zero=17.6e-3, level=0, edge=None, width=None, vos_range=0.0):
    return logic_bench.Case("mid_zero", trim(vos_zero, vos_range), level, edge, width)


def write_cases(tmp_path, text):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    return path


# EXPECTED CODE
def test_code_known_by_hand():
    # 19.1 mV at code 0 with 0.275 mV of centring: code 35 leaves +0.125 mV, code 36 leaves -0.425 mV.
    assert logic_bench.expected_code(trim(19.1e-3), 0) == 35


def test_swapped_sign_mirrors_about_mid_scale():
    # +1.5 mV and -1.5 mV about code 32 (17.6 mV at code 0)
    assert logic_bench.expected_code(trim(17.6e-3 + 1.5e-3), 0) == 35
    assert logic_bench.expected_code(trim(17.6e-3 - 1.5e-3), 0) == 29


def test_range_offset_moves_the_code():
    # 2.2 mV more offset with range high is four codes more.
    assert logic_bench.expected_code(trim(19.1e-3, 2.2e-3), 0) == 35
    assert logic_bench.expected_code(trim(19.1e-3, 2.2e-3), 1) == 39


def test_ends_of_the_span():
    assert logic_bench.expected_code(trim(40e-3), 0) == 63
    assert logic_bench.expected_code(trim(34.397e-3), 0) == 63
    assert logic_bench.expected_code(trim(34.353e-3), 0) == 62
    assert logic_bench.expected_code(trim(0.297e-3), 0) == 1
    assert logic_bench.expected_code(trim(0.253e-3), 0) == 0
    assert logic_bench.expected_code(trim(-5e-3), 0) == 0


def test_committed_cases_reach_both_ends():
    codes = [logic_bench.expected_code(case.parameters, case.range) for case in logic_bench.read_cases(logic_bench.CASES)]
    assert 0 in codes and 63 in codes and 31 in codes and 32 in codes


# EXPECTED TIMING
def test_timing_without_range_change():
    assert logic_bench.expected_timing(()) == (387, None)
    assert logic_bench.run_cycles(()) == 405


def test_range_change_in_the_middle_of_a_search():
    # A change 200 cycles after the release restarts the search at 203, and done follows at 588.
    first, change = logic_bench.expected_timing((200,))
    assert first == 588
    assert change == {"done_before_edge": 0, "done_after_edge": 0, "code_after_edge": 32,
                      "change_to_done": 388, "restarts": 1}
    assert logic_bench.expected_timing((1,))[0] == 389
    assert logic_bench.run_cycles((200,)) == 606


def test_range_change_after_done_holds_the_code():
    first, change = logic_bench.expected_timing((400,))
    assert first == 387
    assert change == {"done_before_edge": 1, "done_after_edge": 1, "code_after_edge": None,
                      "change_to_done": 0, "restarts": 0}
    assert logic_bench.search_starts((400,)) == [2]
    assert logic_bench.run_cycles((400,)) == 421


def test_range_change_about_done():
    # Edge 386 takes a change at 385, so done waits and follows the restart at 388.
    assert logic_bench.search_starts((384,)) == [2, 387]
    assert logic_bench.expected_timing((384,))[0] == 772
    assert logic_bench.search_starts((385,)) == [2, 388]
    first, change = logic_bench.expected_timing((385,))
    assert first == 773
    assert change == {"done_before_edge": 0, "done_after_edge": 0, "code_after_edge": 32,
                      "change_to_done": 388, "restarts": 1}
    # Edge 387 takes a change at 386 and raises done, so the code is held.
    assert logic_bench.search_starts((386,)) == [2]
    first, change = logic_bench.expected_timing((386,))
    assert first == 387
    assert change == {"done_before_edge": 1, "done_after_edge": 1, "code_after_edge": None,
                      "change_to_done": 0, "restarts": 0}
    assert logic_bench.search_starts((387,)) == [2]


def test_pulses():
    # After done neither edge restarts. In a search each edge restarts, and done follows the return.
    assert logic_bench.search_starts((400, 401)) == [2]
    assert logic_bench.search_starts((150, 151)) == [2, 153, 154]
    assert logic_bench.expected_timing((150, 151))[0] == 539
    # A pulse from 385 restarts twice, and done waits for the second restart.
    assert logic_bench.search_starts((385, 386)) == [2, 388, 389]
    assert logic_bench.expected_timing((385, 386))[0] == 774
    # A pulse from 386 is held at both edges, one, two or three cycles wide.
    assert logic_bench.search_starts((386, 387)) == [2]
    assert logic_bench.search_starts((386, 388)) == [2]
    assert logic_bench.search_starts((386, 389)) == [2]


def test_search_level():
    assert logic_bench.search_level(case(level=0)) == 0
    assert logic_bench.search_level(case(level=1, edge=200)) == 0
    assert logic_bench.search_level(case(level=0, edge=385)) == 1
    assert logic_bench.search_level(case(level=0, edge=386)) == 0
    assert logic_bench.search_level(case(level=1, edge=150, width=1)) == 1
    assert logic_bench.search_level(case(level=0, edge=385, width=1)) == 0
    assert logic_bench.search_level(case(level=0, edge=200, width=300)) == 0
    assert logic_bench.search_level(case(level=0, edge=200, width=400)) == 1


def test_case_changes():
    assert case().changes == ()
    assert case(edge=200).changes == (200,)
    assert case(edge=200, width=1).changes == (200, 201)


def test_committed_cases_cover_range():
    cases = logic_bench.read_cases(logic_bench.CASES)
    assert sum(case.range == 0 and case.range_edge is None for case in cases) == 26
    assert any(case.range == 1 and case.range_edge is None for case in cases)
    changes = [logic_bench.expected_timing(case.changes)[1] for case in cases if case.changes]
    assert {change["restarts"] for change in changes} == {0, 1, 2}
    assert {change["done_before_edge"] for change in changes} == {0, 1}
    rises = {case.range == 0 for case in cases if case.changes}
    assert rises == {True, False}
    pulses = [case for case in cases if case.range_width == 1]
    assert {logic_bench.expected_timing(case.changes)[1]["restarts"] for case in pulses} == {0, 2}


# CASES
def test_cases_are_read(tmp_path):
    text = (HEADER + "mid_zero,17.6e-3" + WEIGHTS + "low,-5e-3" + WEIGHTS
            + "change,-5e-3" + WEIGHTS.replace(",0,,", ",1,400,") + "pulse,-5e-3" + WEIGHTS.replace(",0,,", ",0,400,1"))
    cases = logic_bench.read_cases(write_cases(tmp_path, text))
    assert [case.name for case in cases] == ["mid_zero", "low", "change", "pulse"]
    assert cases[0].parameters["vos_zero"] == pytest.approx(17.6e-3)
    assert cases[1].parameters["trim_bit5"] == pytest.approx(-17.6e-3)
    assert (cases[1].range, cases[1].range_edge) == (0, None)
    assert (cases[2].range, cases[2].range_edge, cases[2].range_width) == (1, 400, None)
    assert (cases[3].range, cases[3].range_edge, cases[3].range_width) == (0, 400, 1)
    assert "range" not in cases[2].parameters and "range_width" not in cases[3].parameters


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
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",2,,"), "neither 0 nor 1"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",high,,"), "neither 0 nor 1"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,0,"), "above 0"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,-5,"), "above 0"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,12.5,"), "above 0"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,400,0"), "range_width"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,400,1.5"), "range_width"),
    (HEADER + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,,1"), "without range_edge"),
    (HEADER.replace(",range_edge", "") + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,"), "no column range_edge"),
    (HEADER.replace(",range_width", "") + "mid_zero,17.6e-3" + WEIGHTS.replace(",0,,", ",0,"), "no column range_width"),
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
done_fell = 0
"""


def test_figures_are_read():
    figures = logic_bench.read_figures(OUTPUT, logic_bench.FIGURES)
    assert figures == {"finished": 1, "cycles_to_done": 387, "code": 32, "offset_after_mv": -0.1248, "done_fell": 0}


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


CHANGE = """done_before_edge = 1
done_after_edge = 1
code_after_edge = 32
change_to_done = 0
lines_moved = 0
"""


def test_change_figures_are_read_only_for_a_range_change():
    assert logic_bench.figures_of(case()) == logic_bench.FIGURES
    figures = logic_bench.read_figures(OUTPUT + CHANGE, logic_bench.figures_of(case(edge=400)))
    assert figures["lines_moved"] == 0 and figures["done_before_edge"] == 1
    with pytest.raises(BenchError, match="no code_after_edge"):
        logic_bench.read_figures(OUTPUT + CHANGE.replace("code_after_edge = 32\n", ""), logic_bench.figures_of(case(edge=400)))


def test_fractional_code_fails():
    figures = logic_bench.read_figures(OUTPUT.replace("code = 32", "code = 32.5"), logic_bench.FIGURES)
    with pytest.raises(BenchError, match="whole number"):
        logic_bench.judge(case(), figures)


# VERDICT
FIGURES = {"finished": 1, "cycles_to_done": 387, "code": 32, "offset_after_mv": -0.125, "done_fell": 0}
AFTER_DONE = dict(FIGURES, done_before_edge=1, done_after_edge=1, code_after_edge=32, change_to_done=0, lines_moved=0)
MID_SEARCH = dict(FIGURES, cycles_to_done=588, done_before_edge=0, done_after_edge=0, code_after_edge=32,
                  change_to_done=388, lines_moved=9)


def test_verdicts():
    assert logic_bench.judge(case(), FIGURES)[0] is False
    assert logic_bench.judge(case(level=1), FIGURES)[0] is False
    assert logic_bench.judge(case(), dict(FIGURES, code=31))[0] is True
    assert logic_bench.judge(case(), dict(FIGURES, cycles_to_done=386))[0] is True
    assert logic_bench.judge(case(), dict(FIGURES, cycles_to_done=388))[0] is True
    missed, line = logic_bench.judge(case(), dict(FIGURES, finished=0, cycles_to_done=0))
    assert missed and "no done" in line
    missed, line = logic_bench.judge(case(), dict(FIGURES, done_fell=1))
    assert missed and "done fell with rst_n high" in line
    with pytest.raises(BenchError, match="out of range"):
        logic_bench.judge(case(), dict(FIGURES, done_fell=2))


def test_verdicts_with_a_range_offset():
    # 2.2 mV more with range high: code 35 in the low range and 39 in the high one.
    restarted = dict(MID_SEARCH, code=39, cycles_to_done=773, change_to_done=388, done_before_edge=0)
    assert logic_bench.judge(case(19.1e-3, edge=385, vos_range=2.2e-3), restarted)[0] is False
    held = dict(AFTER_DONE, code=35, code_after_edge=35)
    assert logic_bench.judge(case(19.1e-3, edge=386, vos_range=2.2e-3), held)[0] is False
    # The pulse of the fault: done at 387 on the low range's code, then the search again.
    pulse = dict(MID_SEARCH, code=39, cycles_to_done=387, change_to_done=388, done_before_edge=1, done_fell=1)
    missed, line = logic_bench.judge(case(19.1e-3, edge=386, vos_range=2.2e-3), pulse)
    assert missed and "code 39 against 35" in line and "done fell" in line


def test_verdicts_after_a_range_change():
    assert logic_bench.judge(case(edge=400), AFTER_DONE)[0] is False
    assert logic_bench.judge(case(edge=400, width=1), AFTER_DONE)[0] is False
    assert logic_bench.judge(case(level=1, edge=200), MID_SEARCH)[0] is False
    assert logic_bench.judge(case(edge=200), AFTER_DONE)[0] is True
    assert logic_bench.judge(case(edge=400), MID_SEARCH)[0] is True


@pytest.mark.parametrize("change, message", [
    ({"done_after_edge": 0}, "done_after_edge 0 against 1"),
    ({"code_after_edge": 35}, "code 35 after the last change against 32"),
    ({"change_to_done": 388}, "change_to_done 388 against 0"),
    ({"lines_moved": 2}, "2 outputs moved after a change with done high"),
])
def test_missed_holds(change, message):
    missed, line = logic_bench.judge(case(edge=400), dict(AFTER_DONE, **change))
    assert missed and message in line


@pytest.mark.parametrize("change, message", [
    ({"done_after_edge": 1}, "done_after_edge 1 against 0"),
    ({"code_after_edge": 35}, "code 35 after the last change against 32"),
    ({"change_to_done": 387}, "change_to_done 387 against 388"),
    ({"lines_moved": 0}, "no output moved after a restart"),
])
def test_missed_restarts(change, message):
    missed, line = logic_bench.judge(case(edge=200), dict(MID_SEARCH, **change))
    assert missed and message in line


def test_case_deck_places_the_change():
    template = "title\n.include $ROOT/x\n"
    held = logic_bench.case_deck(template, case())
    changed = logic_bench.case_deck(template, case(level=1, edge=200))
    pulse = logic_bench.case_deck(template, case(edge=150, width=1))
    assert held.splitlines()[0] == "title"
    assert "range=0 range_edge=405 range_width=10 run_cycles=405" in held
    assert "range=1 range_edge=200 range_width=416 run_cycles=606" in changed
    assert "range=0 range_edge=150 range_width=1 run_cycles=557" in pulse
    assert "$ROOT" not in changed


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
