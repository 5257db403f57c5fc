# Layout rule script tests

import subprocess
import sys

import klayout.db as db
import pytest

from measure_run import ROOT

SCRIPT = ROOT / "scripts" / "layout_rules.py"
LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "metal3": (30, 0), "topmetal2": (134, 0)}


def draw(path, shapes):
    # Shapes are (layer, left, bottom, right, top) in um
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test_top")
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run_rules(path, *options):
    print(f"running {SCRIPT.name} on {path}", file=sys.stderr)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2), ("cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def n_plus(x, y, size=1.0):
    return [("activ", x, y, x + size, y + size)]


# Latch-up tie distance
def test_lu_b_near_tie(tmp_path):
    result, figures = run_rules(draw(tmp_path / "near.gds", tie(0, 0) + n_plus(12, 0)))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_violations"] == 0


def test_lu_b_far_from_tie(tmp_path):
    result, figures = run_rules(draw(tmp_path / "far.gds", tie(0, 0) + n_plus(25, 0)))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_far_area_um2"] == pytest.approx(1.0, abs=1e-3)


def test_lu_b_part_of_long_area_far(tmp_path):
    # Only the far end of a 30 um strip is beyond reach: 30 - 19 um of 1 um
    result, figures = run_rules(draw(tmp_path / "strip.gds", tie(0, 0) + [("activ", 2, 0, 32, 1)]))
    assert result.returncode == 1
    assert figures["lu_b_far_area_um2"] == pytest.approx(11.0, abs=0.05)


def test_lu_b_inside_well_ignored(tmp_path):
    shapes = tie(0, 0) + n_plus(40, 0) + [("nwell", 39, -1, 42, 2)]
    result, figures = run_rules(draw(tmp_path / "well.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_violations"] == 0


def test_lu_b_tie_without_contact(tmp_path):
    shapes = [("activ", 0, 0, 1, 1), ("psd", -0.2, -0.2, 1.2, 1.2)] + n_plus(5, 0)
    result, figures = run_rules(draw(tmp_path / "open.gds", shapes))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1


# Wide-line spacing
@pytest.mark.parametrize("space, fails", [(0.20, True), (0.23, False)])
def test_metal1_wide(tmp_path, space, fails):
    shapes = [("metal1", 0, 0, 5, 0.5), ("metal1", 0, 0.5 + space, 5, 0.7 + space)]
    result, figures = run_rules(draw(tmp_path / "m1.gds", shapes))
    assert figures["m1_wide_violations"] == (1 if fails else 0)
    assert result.returncode == (1 if fails else 0)


def test_metal1_narrow_lines_pass(tmp_path):
    shapes = [("metal1", 0, 0, 5, 0.2), ("metal1", 0, 0.38, 5, 0.58)]
    result, figures = run_rules(draw(tmp_path / "narrow.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["m1_wide_violations"] == 0


def test_metal1_short_run_passes(tmp_path):
    shapes = [("metal1", 0, 0, 5, 0.5), ("metal1", 4.2, 0.7, 5.0, 0.9)]
    result, figures = run_rules(draw(tmp_path / "short.gds", shapes))
    assert figures["m1_wide_violations"] == 0


@pytest.mark.parametrize("space, fails", [(0.22, True), (0.25, False)])
def test_metal3_wide(tmp_path, space, fails):
    shapes = [("metal3", 0, 0, 5, 0.5), ("metal3", 0, 0.5 + space, 5, 0.7 + space)]
    result, figures = run_rules(draw(tmp_path / "m3.gds", shapes))
    assert figures["mx_wide_violations"] == (1 if fails else 0)
    assert result.returncode == (1 if fails else 0)


@pytest.mark.parametrize("space, fails", [(0.5, True), (0.61, False)])
def test_very_wide(tmp_path, space, fails):
    shapes = [("metal3", 0, 0, 12, 12), ("metal3", 0, 12 + space, 12, 12.5 + space)]
    result, figures = run_rules(draw(tmp_path / "wide.gds", shapes))
    assert figures["m15_very_wide_violations"] == (1 if fails else 0)


@pytest.mark.parametrize("space, fails", [(4.0, True), (5.1, False)])
def test_top_metal2(tmp_path, space, fails):
    shapes = [("topmetal2", 0, 0, 60, 6), ("topmetal2", 0, 6 + space, 60, 8 + space)]
    result, figures = run_rules(draw(tmp_path / "tm2.gds", shapes))
    assert figures["tm2_wide_violations"] == (1 if fails else 0)
    assert result.returncode == (1 if fails else 0)


# Unreadable input
def test_missing_file(tmp_path):
    result, figures = run_rules(tmp_path / "none.gds")
    assert result.returncode == 2
    assert figures == {}


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    result, figures = run_rules(path)
    assert result.returncode == 2
    assert figures == {}


def test_unknown_cell(tmp_path):
    result, figures = run_rules(draw(tmp_path / "cell.gds", tie(0, 0)), "--cell", "nocell")
    assert result.returncode == 2
    assert figures == {}
