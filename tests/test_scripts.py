import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cal_report  # noqa: E402
import range_change_report  # noqa: E402
import make_checks  # noqa: E402
import sim_summary  # noqa: E402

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


# VALUES OF THE MAKE TARGETS
CONFIG = str(ROOT / "signoff" / "manpd.toml")
KIT = {"PDK_ROOT": "/opt/pdk"}


def make(*arguments, **environment):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL")}
    env.update(environment)
    return subprocess.run(["make", "-s", "-C", str(ROOT), *arguments], capture_output=True, text=True, env=env)


def test_known_corners_pass():
    make_checks.main(["sim", "--corner", CONFIG, "slow"], environ=KIT)
    make_checks.main(["sim", "--corner", CONFIG, "typ,fast"], environ=KIT)


def test_unknown_corner_fails_clearly():
    with pytest.raises(SystemExit, match="make sim: there is no corner 'nokit'; the corners are typ, slow, fast, skew"):
        make_checks.main(["sim", "--corner", CONFIG, "nokit"], environ=KIT)


def test_model_takes_one_corner():
    with pytest.raises(SystemExit, match="make model: CORNER takes one corner, not 'typ,slow'"):
        make_checks.main(["model", "--one-corner", "--corner", CONFIG, "typ,slow"], environ=KIT)


def test_seed_range_follows_the_sample_count():
    assert make_checks.highest_seed(2) == 214748
    assert make_checks.highest_seed(5) * 10000 + 5 <= 2**31 - 1
    make_checks.main(["cal", "--seed", "214748", "2"], environ=KIT)
    for seed in ("0", "214749", "99999999999999999999", "007", "-1", "1.5", ""):
        with pytest.raises(SystemExit, match="make cal: SEED must be"):
            make_checks.main(["cal", "--seed", seed, "2"], environ=KIT)


def test_large_seed_names_its_mapping():
    with pytest.raises(SystemExit, match=r"seed S draws the mismatch samples S\*10000\+1 to S\*10000\+2"):
        make_checks.main(["cal", "--seed", "99999999999999999999", "2"], environ=KIT)


def test_kit_check_names_the_folder_searched(tmp_path):
    with pytest.raises(SystemExit, match=f"PDK_ROOT={tmp_path} holds no IHP SG13G2 kit; searched {tmp_path}/ihp-sg13g2"):
        make_checks.main(["layout", "--kit"], environ={"PDK_ROOT": str(tmp_path)})
    with pytest.raises(SystemExit, match="make size: PDK_ROOT is not set"):
        make_checks.main(["size", "--kit"], environ={})


def test_make_rejects_a_seed_that_is_no_number():
    result = make("cal", "SEED=seven", **KIT)
    assert result.returncode != 0
    assert "make cal: SEED must be a whole number from 1 to 214748, not 'seven'" in result.stderr
    result = make("range-change", "SEED=seven", **KIT)
    assert result.returncode != 0
    assert "make range-change: SEED must be a whole number from 1 to 214748, not 'seven'" in result.stderr


def test_make_rejects_a_seed_out_of_range():
    result = make("cal", "SEED=99999999999999999999", **KIT)
    assert result.returncode != 0
    assert "make cal: SEED must be from 1 to 214748" in result.stderr


def test_make_rejects_a_corner_that_does_not_exist():
    for target in ("sim", "model"):
        result = make(target, "CORNER=nokit", **KIT)
        assert result.returncode != 0
        assert f"make {target}: there is no corner 'nokit'" in result.stderr


def test_make_without_a_kit_stops_before_any_run(tmp_path):
    for target in ("size", "sim", "cal", "model"):
        result = make(target)
        assert result.returncode != 0
        assert f"make {target}: PDK_ROOT is not set" in result.stderr
    gds = ROOT / "build" / "gds" / "core.gds"
    before = gds.stat().st_mtime_ns if gds.exists() else None
    result = make("-W", "layout/core.py", "layout", PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert f"make layout: PDK_ROOT={tmp_path} holds no IHP SG13G2 kit" in result.stderr
    assert "Nothing was built or removed" in result.stderr
    assert (gds.stat().st_mtime_ns if gds.exists() else None) == before


# MAKE SIM SUMMARY
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| {typ_about} | 24.5 to 25.5 | 27.2 | kOhm | slow | 27.2 | 27.2 | missed on the schematic |
| {bw_about} | at least 150 | {bandwidth} | kHz | slow | 1130.5 | 1130.5 | {bw_status} |
| {stretch_about} | -0.5 to 0.5 | 0.7 | mV | slow | 0.7 | 0.7 | missed on the schematic (stretch) |
| {logic_about} | at most 400 | - | cycles | - | - | - | not measured |
"""


def rows():
    found = sim_summary.rows_by_about(CONFIG)
    return {row["name"]: about for about, row in found.items()}


def write_table(tmp_path, bandwidth_status):
    about = rows()
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE.format(
        typ_about=about["transimpedance_typ"], bw_about=about["bandwidth"], bandwidth="1130.5",
        bw_status=bandwidth_status, stretch_about=about["offset_trimmed_stretch"], logic_about=about["cal_cycles"]))


def test_summary_names_rows_of_another_corner(tmp_path, capsys):
    write_table(tmp_path, "met on the schematic")
    with pytest.raises(SystemExit) as stop:
        sim_summary.main(["sim_summary.py", CONFIG, "slow", str(tmp_path), "1", "dc", "ac", "supply"])
    assert stop.value.code == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("make sim: at slow, 1 rows meant for other corners alone were judged here anyway and missed: "
                           "transimpedance_typ (typ)")
    assert "stretch rows missed, gating nothing: offset_trimmed_stretch" in line
    assert line.endswith("nothing else missed")


def test_summary_names_a_real_miss_and_fails(tmp_path, capsys):
    write_table(tmp_path, "missed on the schematic")
    with pytest.raises(SystemExit) as stop:
        sim_summary.main(["sim_summary.py", CONFIG, "slow", str(tmp_path), "1", "dc", "ac", "supply"])
    assert stop.value.code == 1
    assert "these missed as well: bandwidth (missed on the schematic, worst at slow)" in capsys.readouterr().out


def test_summary_counts_an_unmeasured_row_of_a_bench_that_ran(tmp_path, capsys):
    write_table(tmp_path, "met on the schematic")
    with pytest.raises(SystemExit) as stop:
        sim_summary.main(["sim_summary.py", CONFIG, "slow", str(tmp_path), "1", "dc", "ac", "supply", "cal"])
    assert stop.value.code == 1
    assert "cal_cycles (not measured" in capsys.readouterr().out


def test_summary_without_a_table_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        sim_summary.main(["sim_summary.py", CONFIG, "slow", str(tmp_path), "2", "dc"])
    assert stop.value.code == 2
    assert "signoff sim wrote no table" in capsys.readouterr().err
