import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import command_bench  # noqa: E402

DIVIDER = """divider
v1 top 0 1.2
r1 top middle 3k
r2 middle 0 1k
.control
op
let ratio = v(middle) / v(top)
echo "ratio = $&ratio"
echo "middle_v = $&v(middle)"
.endc
.end
"""


def test_figures_come_from_the_simulation(tmp_path):
    figures = command_bench.simulate(DIVIDER, "divider", str(tmp_path), ("middle_v", "ratio"))
    assert figures["ratio"] == pytest.approx(0.25)
    assert figures["middle_v"] == pytest.approx(0.3)
    assert list(figures) == ["middle_v", "ratio"]


def test_a_figure_that_is_not_printed_fails(tmp_path):
    with pytest.raises(command_bench.BenchError, match="printed no gain_db"):
        command_bench.simulate(DIVIDER, "divider", str(tmp_path), ("ratio", "gain_db"))


def test_a_failing_simulation_fails(tmp_path):
    broken = DIVIDER.replace("r2 middle 0 1k", "r2 middle 0 1k\nx1 middle 0 nokit_cell")
    with pytest.raises(command_bench.BenchError):
        command_bench.simulate(broken, "broken", str(tmp_path), ("ratio",))


def test_missing_environment_fails(monkeypatch):
    for name in command_bench.NAMES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command_bench.BenchError, match="SIGNOFF_HEADER"):
        command_bench.inputs()


def test_unreadable_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(command_bench.BenchError, match="cannot read the netlist"):
        command_bench.inputs()
