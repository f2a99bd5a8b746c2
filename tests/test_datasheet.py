import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "channel.toml"


def run_case(build=CASES / "run"):
    run = datasheet.read_run(CONFIG, build)
    return {result["row"].name: result for result in run["rows"]}


def copy_run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run" / "signoff" / "channel"


def row(name, low=None, high=None):
    return datasheet.Row(name, "bench.figure", "bench", low, high, "mV", "about", ("typ",), 2, False, True)


# CONFIGURATION
def test_limits_come_first_and_are_locked():
    config = datasheet.read_config(CONFIG)
    assert [(entry.name, entry.locked) for entry in config["rows"]] == [
        ("offset", True), ("margin", True), ("agreement", True), ("step", False)]
    assert [corner["name"] for corner in config["corner"]] == ["typ", "slow"]
    assert config["rows"][0].corners == ("typ", "slow")


def test_channel_configuration_reads():
    config = datasheet.read_config(ROOT / "signoff" / "manpd.toml")
    names = [entry.name for entry in config["rows"]]
    assert names[0] == "offset_trimmed" and "reference_loop_margin" in names
    assert {entry.name: entry.samples for entry in config["rows"]}["offset_trimmed"] == 5


# KNOWN RUN
def test_known_run():
    results = run_case()
    assert results["offset"]["cells"] == {"typ": "-0.290 to +0.200", "slow": "-0.360 to +0.160", "fast": "n/a",
                                          "skew": "n/a"}
    assert results["margin"]["cells"]["typ"] == "70.5"
    assert results["margin"]["cells"]["slow"] == "67.3"
    assert results["step"]["cells"]["slow"] == "0.31"
    assert results["offset"]["source"] == "extracted core"
    assert results["margin"]["source"] == "schematic"
    assert results["agreement"]["source"] == "model vs extracted core"
    assert results["offset"]["status"] == "met"


def test_pending_row_reads_not_measured():
    result = run_case()["agreement"]
    assert result["cells"] == {"typ": "not measured", "slow": "not measured", "fast": "n/a", "skew": "n/a"}
    assert result["status"] == "not measured, pending"


@pytest.mark.parametrize("values", [[-0.29, 0.2], [0.2, -0.29]])
def test_range_in_either_order(values):
    assert datasheet.corner_cell(row("offset", -1, 1), values) == "-0.290 to +0.200"
    assert datasheet.corner_cell(row("offset"), values) == "-0.290 to +0.200"


@pytest.mark.parametrize("values", [[0.25, 0.11], [0.11, 0.25]])
def test_worst_in_either_order(values):
    assert datasheet.corner_cell(row("step", high=0.5), values) == "0.25"
    assert datasheet.corner_cell(row("margin", low=0.1), values) == "0.11"


def test_stretch_row_is_judged_by_its_own_limit():
    stretch = row("offset_stretch", -0.3, 0.3)._replace(stretch=True)
    entries = [datasheet.Entry("typ", 1, (), value, "mV", "schematic") for value in (-0.29, 0.35)]
    assert datasheet.row_status(stretch, entries) == "stretch missed"


# BROKEN INPUTS
def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match="0.2.1"):
        datasheet.read_values(CASES / "garbled.csv")


def test_missing_row_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("margin,")))
    with pytest.raises(DatasheetError, match="no value of margin"):
        run_case(tmp_path / "run")


def test_missing_sample_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("step,slow sample 2")))
    with pytest.raises(DatasheetError, match="1 of 2 samples at slow"):
        run_case(tmp_path / "run")


def test_values_that_contradict_the_report_fail(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("offset,slow sample 2,-0.36", "offset,slow sample 2,-1.36"))
    with pytest.raises(DatasheetError, match="says pass"):
        run_case(tmp_path / "run")


def test_missing_model_results_fail(tmp_path):
    with pytest.raises(DatasheetError, match="run make model first"):
        datasheet.read_model_results(tmp_path)


def test_model_results_of_another_run_fail(tmp_path):
    (tmp_path / "linearity.csv").write_text("current_ua,out_v,deviation_pct\n0.5,0.737,0.02\n20,0.25,-0.01\n")
    (tmp_path / "residual.csv").write_text("seed,code,residual_mv\n1,31,0.12\n2,35,-0.2\n")
    results = {"corner": "typ", "seeds": 2, "nonlinearity_pct": 0.02, "worst_residual_mv": -0.2,
               "residual_sigma_mv": 0.16, "residual_within_1mv": 2, "residual_within_half_mv": 2, "lsb_mv": 0.58,
               "dac_samples": 10, "trim_mean": {"vos_zero": 0.018}, "trim_sigma": {"vos_zero": 0.0009},
               "run": "test"}
    (tmp_path / "results.json").write_text(json.dumps(results))
    assert datasheet.read_model_results(tmp_path)["worst_residual_mv"] == -0.2
    (tmp_path / "results.json").write_text(json.dumps({**results, "worst_residual_mv": 0.3}))
    with pytest.raises(DatasheetError, match="worst residual"):
        datasheet.read_model_results(tmp_path)


# CALIBRATION TRACE
def search_trace(decisions, final=None):
    """A cal bench trace of six 64 us trials from 0.5 us with the given latch decisions, in the
    columns of the cal bench's wrdata line."""
    time = np.arange(0, 400e-6, 0.25e-6)
    columns = {name: np.zeros_like(time) for name in datasheet.TRACE_COLUMNS}
    columns["time"], columns["vref"], columns["out"] = time, np.full_like(time, 0.75), np.full_like(time, 0.75)
    code, kept = np.zeros(time.size, dtype=int), 0
    for number, decision in enumerate(decisions):
        bit = 32 >> number
        start = 0.5e-6 + number * 64e-6
        trial = (time >= start) & (time < start + 64e-6)
        strobe = (time >= start + 63e-6) & (time < start + 64e-6)
        code[trial] = kept | bit
        columns["strobe"][strobe] = 1.2
        columns["cmp"][time >= start + 63e-6] = 1.2 * decision
        kept = kept | bit if decision else kept
    code[time >= 0.5e-6 + 6 * 64e-6] = kept if final is None else final
    columns["done"][time >= 0.5e-6 + 6 * 64e-6] = 1.2
    for bit in range(6):
        columns[f"code{bit}"] = 1.2 * ((code >> bit) & 1)
    return "\n".join(" ".join(f"{columns[name][k]:.6g}" for name in datasheet.TRACE_COLUMNS)
                     for k in range(time.size)) + "\n"


def test_first_sample_trace_is_picked(tmp_path):
    for sample in (10, 2, 1):
        folder = tmp_path / f"typ_sample_{sample}"
        folder.mkdir()
        (folder / "cal_trace.txt").write_text(search_trace([1, 0, 0, 0, 0, 1]))
    sample, path = datasheet.first_trace(tmp_path)
    assert sample == 1 and path.parent.name == "typ_sample_1"
    assert datasheet.read_trace(path)["strobe"].max() == 1.2


def test_search_is_read_from_the_trace(tmp_path):
    (tmp_path / "cal_trace.txt").write_text(search_trace([1, 0, 0, 0, 0, 1]))
    search = datasheet.read_trace(tmp_path / "cal_trace.txt")["search"]
    trials = search["trials"]
    assert [trial["code"] for trial in trials] == [32, 48, 40, 36, 34, 33]
    assert [trial["cmp"] for trial in trials] == [1, 0, 0, 0, 0, 1]
    assert [trial["result"] for trial in trials] == [32, 32, 32, 32, 32, 33]
    assert search["code"][-1] == 33


def test_trace_of_the_old_width_fails(tmp_path):
    (tmp_path / "cal_trace.txt").write_text("0 0.75 0.75 0 0\n1e-6 0.76 0.75 1.2 0\n")
    with pytest.raises(DatasheetError, match="holds 5 columns, the cal bench writes 14"):
        datasheet.read_trace(tmp_path / "cal_trace.txt")


def test_trace_ending_on_another_code_fails(tmp_path):
    (tmp_path / "cal_trace.txt").write_text(search_trace([1, 0, 0, 0, 0, 1], final=32))
    with pytest.raises(DatasheetError, match="ends at code 32, the last trial left 33"):
        datasheet.read_trace(tmp_path / "cal_trace.txt")


def test_trace_of_a_short_search_fails(tmp_path):
    (tmp_path / "cal_trace.txt").write_text(search_trace([1, 0, 0, 0, 0]))
    with pytest.raises(DatasheetError, match="5 strobes"):
        datasheet.read_trace(tmp_path / "cal_trace.txt")


# CROSSINGS NOTE
def test_light_figures_of_a_known_note():
    light = datasheet.read_light_results(CASES / "crossings.md")
    assert light["slopes"] == {"typ": 0.01, "slow": 0.02, "fast": 0.03}
    assert light["still"] == [1.0] and light["moved"] == [5.0]
    assert light["worst"] == {"corner": "slow", "seed": "7", "light": 5.0, "offset": -0.75}


def test_crossings_note_reads():
    light = datasheet.read_light_results(ROOT / "doc" / "crossings.md")
    assert set(light["slopes"]) == {"typ", "slow", "fast"}


# RANGE TABLE
def test_range_table_needs_every_pair():
    run = datasheet.read_run(CONFIG, CASES / "run")
    with pytest.raises(DatasheetError, match="needs row transimpedance_typ"):
        datasheet.range_table(run)


def test_channel_configuration_holds_every_range_pair():
    config = datasheet.read_config(ROOT / "signoff" / "manpd.toml")
    names = {entry.name for entry in config["rows"]}
    for _, *pair in datasheet.RANGE_PAIRS:
        assert set(pair) <= names


# CORNERS
def test_corners_follow_the_configuration():
    config = {"corner": [{"name": "skew"}, {"name": "typ"}]}
    assert datasheet.run_corners(config) == ("typ", "skew")


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="no column for corner hot"):
        datasheet.run_corners({"corner": [{"name": "typ"}, {"name": "hot"}]})


# TEMPLATE
def write_template(tmp_path, text):
    path = tmp_path / "sheet.md.j2"
    path.write_text(text)
    return path


def test_template_renders_with_the_number_filters(tmp_path):
    path = write_template(tmp_path, "{{ gain | significant }} kOhm, {{ offset | fmt('+.3f') }} mV, "
                                    "{{ low | signed(high) }} mV\n\n\n\nend\n")
    text = datasheet.render(path, {"gain": 24.9612, "offset": -0.0705, "low": -0.194, "high": 0.043})
    assert text == "24.96 kOhm, -0.070 mV, -0.194 to +0.043 mV\n\nend\n"


def test_missing_template_variable_fails(tmp_path):
    path = write_template(tmp_path, "Offset {{ offset }} mV, span {{ span }} mV\n")
    with pytest.raises(DatasheetError, match="'span' is undefined"):
        datasheet.render(path, {"offset": 0.1})


def test_missing_template_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.render(tmp_path / "none.md.j2", {})


def test_broken_template_fails(tmp_path):
    path = write_template(tmp_path, "line\n{% if offset %}\nno end\n")
    with pytest.raises(DatasheetError, match="sheet.md.j2"):
        datasheet.render(path, {"offset": 1})


def test_template_parses():
    import jinja2
    source = (ROOT / "doc" / datasheet.TEMPLATE).read_text()
    jinja2.Environment().parse(source)


# PINS
def test_pin_tables_of_the_template_match_the_netlist():
    text = (ROOT / "doc" / datasheet.TEMPLATE).read_text()
    datasheet.check_pins(text)
    assert len(datasheet.pin_tables(text)) == 2


def test_pin_table_without_a_port_fails():
    text = (ROOT / "doc" / datasheet.TEMPLATE).read_text()
    lines = [line for line in text.splitlines() if not line.startswith("| strobe | channel | 0 and vdd")]
    with pytest.raises(DatasheetError, match="pin table 2 .*'strobe'"):
        datasheet.check_pins("\n".join(lines))


def test_pin_table_with_an_unknown_logic_pin_fails():
    text = (ROOT / "doc" / datasheet.TEMPLATE).read_text()
    text = text.replace("| done | logic | output |", "| clock | logic | input | Clock |\n| done | logic | output |")
    with pytest.raises(DatasheetError, match="pin table 1 .*'clock'"):
        datasheet.check_pins(text)


def test_missing_inputs_name_their_commands(tmp_path):
    with pytest.raises(DatasheetError, match=r"report.json.* missing; run make check \(about 23 minutes\), then "
                                             r"make model CORNER=typ"):
        datasheet.missing_inputs(tmp_path)


def test_missing_inputs_name_the_layout_only_without_make_check(tmp_path):
    with pytest.raises(DatasheetError) as stop:
        datasheet.missing_inputs(tmp_path)
    assert "make layout" not in str(stop.value)
    for path in ("signoff/manpd/report.json", "signoff/core/report.json", "model/results.json",
                 "model/trim_residual.png"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    with pytest.raises(DatasheetError, match=r"core_layout.png is missing; run make layout"):
        datasheet.missing_inputs(tmp_path)
