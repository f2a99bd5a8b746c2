import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cal_report  # noqa: E402
import range_change_report  # noqa: E402
import corner_name  # noqa: E402

CASES = ROOT / "tests" / "cases"


# CAL REPORT
def test_first_sample_is_lowest_seed():
    seed, log_path = cal_report.first_sample(CASES / "cal_run")
    assert seed == 70001
    assert log_path.parent.name == "typ_sample_70001"


def test_figures_of_a_known_log():
    values = cal_report.read_figures(CASES / "cal_run" / "typ_sample_70001" / "run.log")
    assert values == {"code": 29, "offset_before_mv": -1.87, "offset_after_mv": 0.21, "cycles_to_done": 387}


def test_report_prints_signed_offsets(capsys):
    cal_report.main(["cal_report.py", str(CASES / "cal_run")])
    text = capsys.readouterr().out
    assert "trim code            29" in text
    assert "offset before trim   -1.870 mV" in text
    assert "offset after trim    +0.210 mV" in text
    assert "cycles to done       387" in text


def test_missing_figure_fails(tmp_path):
    log_path = tmp_path / "run.log"
    log_path.write_text("offset_before_mv = 1\noffset_after_mv = 0.1\ncode = 3\n")
    with pytest.raises(ValueError, match="cycles_to_done"):
        cal_report.read_figures(log_path)


def test_garbled_figure_fails(tmp_path):
    log_path = tmp_path / "run.log"
    log_path.write_text("offset_before_mv = 1\noffset_after_mv = nan-ish\ncode = 3\ncycles_to_done = 387\n")
    with pytest.raises(ValueError, match="not a number"):
        cal_report.read_figures(log_path)


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no typ_sample"):
        cal_report.main(["cal_report.py", str(tmp_path)])


# RANGE-CHANGE REPORT
RANGE_LOG = """code_before = 33
code_after = 33
done_held = 1
offset_first_mv = -0.12
settle_us = 4.1
cycles_after_change = 5
offset_after_mv = {offset}
"""


def write_range_runs(folder, offset="-0.2"):
    # The nominal runs of the rows sit beside the samples and are left out.
    for name in ("typ_direction_1.0_sample_40001", "typ_direction_-1.0_sample_40001", "typ_direction_1.0_sample_40002",
                 "typ_direction_1.0"):
        (folder / name).mkdir()
        (folder / name / "run.log").write_text(RANGE_LOG.format(offset=offset))


def test_range_runs_are_ordered_by_seed_then_direction(tmp_path):
    write_range_runs(tmp_path)
    found = [(seed, direction) for seed, direction, _ in range_change_report.runs(tmp_path)]
    assert found == [(40001, 1), (40001, -1), (40002, 1)]


def test_range_report_prints_every_run(capsys, tmp_path):
    write_range_runs(tmp_path)
    range_change_report.main(["range_change_report.py", str(tmp_path)])
    text = capsys.readouterr().out
    assert "runs = 3" in text and "misses = 0" in text
    assert text.count("-0.200") == 3 and "down" in text


def test_range_report_fails_on_a_miss(capsys, tmp_path):
    write_range_runs(tmp_path, offset="1.2")
    with pytest.raises(SystemExit):
        range_change_report.main(["range_change_report.py", str(tmp_path)])
    assert "misses = 3" in capsys.readouterr().out


def test_range_report_lists_a_stopped_run(capsys, tmp_path):
    write_range_runs(tmp_path)
    stopped = tmp_path / "typ_direction_-1.0_sample_40001" / "run.log"
    stopped.write_text("doAnalyses: TRAN:  Timestep too small; time = 0.000133509\ncode_before = 33\n")
    with pytest.raises(SystemExit):
        range_change_report.main(["range_change_report.py", str(tmp_path)])
    text = capsys.readouterr().out
    assert "STOPPED, doAnalyses: TRAN:  Timestep too small" in text
    assert "runs = 3" in text and "misses = 1" in text


def test_empty_range_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run with a direction"):
        range_change_report.main(["range_change_report.py", str(tmp_path)])


# CORNER CHECK
def test_known_corners_pass():
    corner_name.main(["corner_name.py", str(ROOT / "signoff" / "manpd.toml"), "slow"])
    corner_name.main(["corner_name.py", str(ROOT / "signoff" / "manpd.toml"), "typ,fast"])


def test_unknown_corner_fails_clearly():
    with pytest.raises(SystemExit, match="there is no corner 'nokit'; the corners are typ, slow, fast"):
        corner_name.main(["corner_name.py", str(ROOT / "signoff" / "manpd.toml"), "nokit"])


def test_make_rejects_a_seed_that_is_no_number():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "cal", "SEED=seven"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "SEED must be a whole number, not 'seven'" in result.stderr
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "range-change", "SEED=seven"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "make range-change: SEED must be a whole number, not 'seven'" in result.stderr


def test_make_rejects_a_corner_that_does_not_exist():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "sim", "CORNER=nokit"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "there is no corner 'nokit'" in result.stderr
