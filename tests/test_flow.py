import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def slacks(name):
    path = CASES / name
    return run_flow.parse_slacks(path.read_text(), str(path))


def route(metrics, drc):
    return run_flow.parse_route_violations((CASES / metrics).read_text(), (CASES / drc).read_text(), drc)


# TIMING
def test_known_slack():
    assert slacks("timing_slow.rpt") == {"setup": pytest.approx(299.2965), "hold": pytest.approx(0.2926)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_picked_in_either_order(order):
    corners = {corner: slacks(f"timing_{corner}.rpt") for corner in order}
    assert run_flow.worst_of(corners) == {"setup": pytest.approx(299.2965), "hold": pytest.approx(0.0960)}


def test_negative_slack_stays_negative():
    corners = {"slow": slacks("timing_negative.rpt"), "fast": slacks("timing_fast.rpt")}
    assert run_flow.worst_of(corners) == {"setup": pytest.approx(-1.25), "hold": pytest.approx(-0.03)}


@pytest.mark.parametrize(
    "name, message",
    [
        ("timing_garbled.rpt", "not a number"),
        ("timing_truncated.rpt", "found 0"),
        ("timing_unconstrained.rpt", "no constrained path"),
    ],
)
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        slacks(name)


@pytest.mark.parametrize("setup", ["INF", "1e+30"])
def test_unbounded_slack_fails(setup):
    with pytest.raises(FlowError, match="no path was timed"):
        run_flow.parse_slacks(f"worst slack max {setup}\nworst slack min 0.1\n", "inline")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_of({})


# ROUTING
def test_clean_route_counts_zero():
    assert route("route_clean.json", "route_clean.rpt") == 0


def test_route_violations_are_counted():
    assert route("route_two.json", "route_two.rpt") == 2


def test_report_and_metrics_must_agree():
    with pytest.raises(FlowError, match="lists 2"):
        route("route_clean.json", "route_two.rpt")


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        route("route_garbled.json", "route_clean.rpt")


def test_route_metrics_without_count_fail():
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.parse_route_violations('{"detailedroute__route__net": 116}', "", "inline")


# CELLS AND AREA
def test_design_figures():
    path = CASES / "design.rpt"
    figures = run_flow.parse_design(path.read_text(), str(path))
    assert figures["cells"] == 113
    assert figures["cell_area_um2"] == pytest.approx(2082.93)
    assert figures["core_um"] == pytest.approx([73.44, 71.82])


def test_garbled_design_report_fails():
    path = CASES / "design_garbled.rpt"
    with pytest.raises(FlowError, match="cell_area_um2"):
        run_flow.parse_design(path.read_text(), str(path))


# MISSING REPORTS
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.read_report(tmp_path / "5_route_drc.rpt")


# CONSTRAINTS
def test_every_data_input_has_port_delays():
    rtl = (ROOT / "rtl" / "manpd_cal.sv").read_text()
    inputs = set(re.findall(r"^\s*input\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", rtl, re.MULTILINE)) - {"clk"}
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    for side in ("max", "min"):
        found = re.findall(rf"^set_input_delay .* -{side} .*\[get_ports \{{([^}}]*)\}}\]", sdc, re.MULTILINE)
        assert len(found) == 1 and set(found[0].split()) == inputs
