import math
import pathlib
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from layout import rules

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_gds(path, shapes, cell_name="top"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, box in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def tie(*box):
    return [("Activ", box), ("pSD", box)]


def nplus(*box):
    return [("Activ", box)]


def wide_item(result, layer, width_over_um):
    for item in result.wide:
        if item.rule.layer == layer and item.rule.width_over_um == width_over_um:
            return item
    raise KeyError(layer)


# LU.B
def test_straight_distance(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 0, 8, 2))
    lu_b = rules.measure(gds).lu_b
    assert 6.0 <= lu_b.max_um <= 6.0 + rules.LU_B_TOLERANCE_UM
    assert lu_b.met
    assert lu_b.at_um[0] == pytest.approx(8.0, abs=0.02)


def test_diagonal_distance_is_euclidean(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 5, 7, 7))
    lu_b = rules.measure(gds).lu_b
    exact = math.hypot(5, 5)
    assert exact <= lu_b.max_um <= exact + rules.LU_B_TOLERANCE_UM
    assert lu_b.at_um == pytest.approx((7.0, 7.0), abs=0.02)


def test_beyond_limit_is_broken(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(20, 0, 27, 2))
    result = rules.measure(gds)
    assert 25.0 <= result.lu_b.max_um <= 25.01
    assert not result.lu_b.met
    assert rules.main([str(gds)]) == 1
    assert "lu_b_max_um = 25.00 (limit 20, broken" in capsys.readouterr().out


@pytest.mark.parametrize("far_side", [1, -1])
def test_worst_of_two_areas_either_side(tmp_path, far_side):
    near = nplus(2 + 3, 0, 2 + 5, 2) if far_side < 0 else nplus(-5, 0, -3, 2)
    far = nplus(2 + 10, 0, 2 + 14, 2) if far_side > 0 else nplus(-14, 0, -10, 2)
    gds = write_gds(tmp_path / "a.gds", near + tie(0, 0, 2, 2) + far)
    lu_b = rules.measure(gds).lu_b
    assert 14.0 <= lu_b.max_um <= 14.01
    assert math.copysign(1, lu_b.at_um[0]) == far_side


def test_nwell_diffusion_takes_no_part(tmp_path):
    well = [("NWell", (8, -1, 12, 3)), ("NWell", (30, -1, 40, 3))]
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 0, 6, 2) + well
                    + tie(9, 0, 10, 2) + nplus(35, 0, 36, 2))
    lu_b = rules.measure(gds).lu_b
    assert 4.0 <= lu_b.max_um <= 4.01


def test_gate_counts_as_n_plus(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 0, 8, 2) + [("GatPoly", (7.5, -0.5, 8.5, 2.5))])
    assert 6.0 <= rules.measure(gds).lu_b.max_um <= 6.01


def test_shapes_in_a_subcell_are_placed(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for name in ("Activ", "pSD"):
        child.shapes(layout.layer(*rules.LAYERS[name])).insert(kdb.DBox(0, 0, 2, 2))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(10, 0))))
    top.shapes(layout.layer(*rules.LAYERS["Activ"])).insert(kdb.DBox(0, 0, 3, 2))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    assert 10.0 <= rules.measure(gds).lu_b.max_um <= 10.01


def test_no_n_plus_reads_none(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2))
    result = rules.measure(gds)
    assert result.lu_b.max_um is None
    assert rules.report_lines(result)[0].startswith("lu_b_max_um = none")


def test_n_plus_without_tie_is_an_error(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", nplus(0, 0, 2, 2))
    with pytest.raises(rules.LayoutError, match="no substrate tie"):
        rules.measure(gds)
    assert rules.main([str(gds)]) == 2
    assert "no substrate tie" in capsys.readouterr().err


# WIDE-LINE SPACING
@pytest.mark.parametrize("gap, met", [(0.30, True), (0.20, False)])
def test_metal2_wide_line(tmp_path, gap, met):
    gds = write_gds(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 5)), ("Metal2", (2 + gap, 0, 2.2 + gap, 5))])
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.space_um == pytest.approx(gap, abs=1e-6)
    assert item.required_um == 0.24
    assert item.met is met


@pytest.mark.parametrize("gap, met", [(0.4, False), (0.7, True)])
def test_metal2_width_and_run_over_10(tmp_path, gap, met):
    gds = write_gds(tmp_path / "a.gds", [("Metal2", (0, 0, 12, 12)), ("Metal2", (12 + gap, 0, 12.5 + gap, 12))])
    result = rules.measure(gds)
    item = wide_item(result, "Metal2", 10.0)
    assert item.space_um == pytest.approx(gap, abs=1e-6)
    assert item.required_um == 0.6
    assert item.met is met
    assert wide_item(result, "Metal2", 0.39).met


@pytest.mark.parametrize("gap, met", [(0.22, False), (0.30, True)])
def test_two_wide_lines_side_by_side(tmp_path, gap, met):
    gds = write_gds(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 5)), ("Metal2", (2 + gap, 0, 4 + gap, 5))])
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.space_um == pytest.approx(gap, abs=1e-6)
    assert item.met is met


def test_notch_between_wide_arms_counts(tmp_path):
    arms = [("Metal2", (0, 0, 5, 2)), ("Metal2", (0, 2, 2, 6)), ("Metal2", (2.22, 2, 5, 6))]
    gds = write_gds(tmp_path / "a.gds", arms)
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.space_um == pytest.approx(0.22, abs=1e-6)
    assert not item.met


def test_run_counts_only_beside_the_wide_part(tmp_path):
    line = [("Metal2", (0, 0, 0.5, 0.6)), ("Metal2", (0, 0.6, 0.2, 5.6))]
    gds = write_gds(tmp_path / "a.gds", line + [("Metal2", (-0.4, 0, -0.2, 5.6))])
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.has_wide and item.space_um is None


@pytest.mark.parametrize("first", [0.3, 0.5])
def test_narrowest_of_two_neighbours_either_side(tmp_path, first):
    second = 0.8 - first
    gds = write_gds(tmp_path / "a.gds", [("Metal2", (-0.2 - first, 0, -first, 5)), ("Metal2", (0, 0, 2, 5)),
                                         ("Metal2", (2 + second, 0, 2.2 + second, 5))])
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.space_um == pytest.approx(0.3, abs=1e-6)
    centre = (item.box_um[0] + item.box_um[2]) / 2
    assert (centre < 1) is (first == 0.3)


@pytest.mark.parametrize("gap, met", [(0.20, False), (0.25, True)])
def test_metal1_wide_line(tmp_path, gap, met):
    gds = write_gds(tmp_path / "a.gds", [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.5 + gap, 0, 0.7 + gap, 5))])
    item = wide_item(rules.measure(gds), "Metal1", 0.3)
    assert item.space_um == pytest.approx(gap, abs=1e-6)
    assert item.required_um == 0.22
    assert item.met is met


def test_metal1_line_of_exactly_the_class_width_is_not_wide(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [("Metal1", (0, 0, 0.3, 5)), ("Metal1", (0.5, 0, 0.7, 5))])
    item = wide_item(rules.measure(gds), "Metal1", 0.3)
    assert not item.has_wide
    assert item.met


@pytest.mark.parametrize("gap, run, space, met", [(4.0, 60, 4.0, False), (5.5, 60, 5.5, True), (4.0, 40, None, True)])
def test_topmetal2_wide_line(tmp_path, gap, run, space, met):
    gds = write_gds(tmp_path / "a.gds", [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (6 + gap, 0, 8 + gap, run))])
    item = wide_item(rules.measure(gds), "TopMetal2", 5.0)
    assert item.space_um == (pytest.approx(space, abs=1e-6) if space else None)
    assert item.required_um == 5.0
    assert item.met is met


def test_narrow_lines_are_no_wide_space(tmp_path):
    narrow = [("Metal3", (0, 0, 0.3, 5)), ("Metal3", (0.51, 0, 0.81, 5))]
    gds = write_gds(tmp_path / "a.gds", narrow)
    result = rules.measure(gds)
    assert not wide_item(result, "Metal3", 0.39).has_wide
    lines = "\n".join(rules.report_lines(result))
    assert "wide_space_metal3_um = none (class width over 0.39 um and run over 1 um" in lines

    gds = write_gds(tmp_path / "b.gds", narrow + [("Metal3", (20, 0, 22, 5)), ("Metal3", (22.5, 0, 22.7, 5))])
    assert wide_item(rules.measure(gds), "Metal3", 0.39).space_um == pytest.approx(0.5, abs=1e-6)


def test_short_run_does_not_count(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 5)), ("Metal2", (2.1, 2, 2.3, 2.8))])
    item = wide_item(rules.measure(gds), "Metal2", 0.39)
    assert item.has_wide and item.space_um is None and item.met


# REPORT AND COMMAND LINE
def test_report_lines(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 0, 8, 2)
                    + [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.6, 0, 13.1, 12))])
    result = rules.measure(gds)
    lines = rules.report_lines(result)
    assert lines[0].startswith("lu_b_max_um = 6.00 (limit 20, met")
    assert "wide_space_metal2_um = 0.60 (class width and run over 10 um, at least 0.6, met" in "\n".join(lines)
    assert "wide_space_metal4_um = none (class width over 0.39 um and run over 1 um" in "\n".join(lines)
    assert len(lines) == 1 + len(rules.WIDE_CLASSES)
    assert rules.main([str(gds)]) == 0
    assert capsys.readouterr().out.splitlines() == lines


def test_module_runs(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(5, 0, 8, 2))
    run = subprocess.run([sys.executable, "-m", "layout.rules", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.startswith("lu_b_max_um = 6.00")


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(rules.LayoutError, match="not found"):
        rules.measure(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(rules.LayoutError, match="unreadable"):
        rules.measure(gds)
    assert rules.main([str(gds)]) == 2
    assert "unreadable" in capsys.readouterr().err


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [])
    with pytest.raises(rules.LayoutError, match="empty"):
        rules.measure(gds)


def test_two_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(kdb.DBox(0, 0, 1, 1))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    with pytest.raises(rules.LayoutError, match="--top"):
        rules.measure(gds)
    assert rules.measure(gds, top="two").top == "two"
    with pytest.raises(rules.LayoutError, match="no cell named"):
        rules.measure(gds, top="three")
