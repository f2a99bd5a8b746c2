import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import timing_diagram  # noqa: E402

# Power-up, a trial and done at edge 3, with the events the testbench prints.
OUTPUT = """trace 500.0 0 0 0 1 32 1 1 0 0 0
trace 5000.0 0 1 0 1 32 1 1 0 0 0
trace 38500.0 34 1 0 1 32 1 0 1 0 0
trace 69500.0 65 1 0 1 32 1 0 1 1 0
trace 70500.0 66 1 0 1 48 1 1 0 0 0
trace 391500.0 387 1 0 1 33 0 1 0 0 1
trace 420000.0 411 0 0 1 32 1 1 0 0 0
event done 387
event range_rise 399
event clock_stop 411
event clock_start 411
event held 423 code 33 done 1
event restart_change 100
event restart_done 488 code 33
"""


def test_cycles_of_a_known_trace():
    cycles = timing_diagram.parse(OUTPUT)["cycles"]
    assert (cycles["short"], cycles["strobe"], cycles["decision"]) == (34, 65, 66)
    assert cycles["trial"] == 64 and cycles["short_cycles"] == 32
    assert cycles["done"] == 387 and cycles["restart_to_done"] == 388 and cycles["stop_after_done"] == 24


def test_code_lost_with_the_clock_stopped_fails():
    with pytest.raises(timing_diagram.TimingError, match="did not hold code 33"):
        timing_diagram.parse(OUTPUT.replace("held 423 code 33 done 1", "held 423 code 32 done 0"))


def test_missing_event_fails():
    with pytest.raises(timing_diagram.TimingError, match="restart_done"):
        timing_diagram.parse(OUTPUT.replace("event restart_done 488 code 33\n", ""))


def test_logic_counts(tmp_path):
    run = timing_diagram.simulate()
    assert run["cycles"]["done"] == 387 and run["cycles"]["restart_to_done"] == 388
    timing_diagram.draw(run, tmp_path / "timing.png")
    assert (tmp_path / "timing.png").stat().st_size > 10000
