# Track resistance script tests


import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "resistance.py"
NAMES = ["vdd", "vin_p", "vdac_p", "vin_n", "vdac_n", "current"]
VDD = 1.08
LEVELS = numpy.linspace(0, VDD, 10)
CURRENT = 10e-6


def run_script(folder, *options):
    return run_measure(SCRIPT, folder, *options)


def sweep(folder, ohms_p, ohms_n, levels=LEVELS, current=CURRENT):
    rows = []
    for vin, resistance_p, resistance_n, amps in zip(levels, ohms_p, ohms_n, numpy.broadcast_to(current, len(levels))):
        rows.append((VDD, vin, vin - resistance_p * amps, VDD - vin, VDD - vin - resistance_n * amps, amps))
    write_table(folder / "resistance.txt", NAMES, rows)


def in_range(levels):
    return numpy.abs(levels - VDD / 2) <= 0.4


# Known table
def test_known_table(tmp_path):
    ohms_p = numpy.array([250, 150, 140, 130, 120, 125, 135, 150, 180, 290.0])
    ohms_n = numpy.array([200, 160, 150, 140, 130, 128, 126, 140, 170, 240.0])
    sweep(tmp_path, ohms_p, ohms_n)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["max_ohm"] == pytest.approx(290, abs=1e-3)
    assert figures["min_ohm"] == pytest.approx(120, abs=1e-3)
    inside_p, inside_n = in_range(LEVELS), in_range(VDD - LEVELS)
    expected = max(ohms_p[inside_p].max() / ohms_p[inside_p].min(), ohms_n[inside_n].max() / ohms_n[inside_n].min())
    assert figures["ratio"] == pytest.approx(expected, abs=1e-4)


# Worst side and row
@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("row", [0, 9])
def test_worst_found(tmp_path, side, row):
    flat = numpy.full(10, 200.0)
    worst = flat.copy()
    worst[row] = 410.0
    sweep(tmp_path, worst if side == "p" else flat, worst if side == "n" else flat)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["max_ohm"] == pytest.approx(410, abs=1e-3)
    assert figures["min_ohm"] == pytest.approx(200, abs=1e-3)


@pytest.mark.parametrize("side", ["p", "n"])
def test_worst_ratio_side(tmp_path, side):
    flat = numpy.full(10, 200.0)
    uneven = flat.copy()
    uneven[4] = 300.0
    sweep(tmp_path, uneven if side == "p" else flat, uneven if side == "n" else flat)
    _, figures = run_script(tmp_path)
    assert figures["ratio"] == pytest.approx(1.5, abs=1e-4)


def test_double_current_halves(tmp_path):
    ohms = numpy.linspace(150, 250, 10)
    sweep(tmp_path, ohms, ohms)
    _, single = run_script(tmp_path)
    rows = [line.split() for line in (tmp_path / "resistance.txt").read_text().splitlines()]
    rows = [[float(value) for value in row[:5]] + [2 * float(row[5])] for row in rows[1:]]
    write_table(tmp_path / "resistance.txt", NAMES, rows)
    result, double = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert double["max_ohm"] == pytest.approx(single["max_ohm"] / 2, abs=1e-3)
    assert double["min_ohm"] == pytest.approx(single["min_ohm"] / 2, abs=1e-3)
    assert double["ratio"] == pytest.approx(single["ratio"], abs=1e-4)


def test_rows_outside_range(tmp_path):
    ohms = numpy.full(10, 200.0)
    ohms[[0, 9]] = 1000.0
    sweep(tmp_path, ohms, ohms)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert not in_range(LEVELS[[0, 9]]).any()
    assert figures["max_ohm"] == pytest.approx(1000, abs=1e-3)
    assert figures["ratio"] == pytest.approx(1, abs=1e-4)


def test_range_edge_included(tmp_path):
    levels = numpy.array([VDD / 2 - 0.4, VDD / 2, VDD / 2 + 0.4])
    sweep(tmp_path, [300.0, 200.0, 200.0], [200.0, 200.0, 200.0], levels=levels)
    _, figures = run_script(tmp_path)
    assert figures["ratio"] == pytest.approx(1.5, abs=1e-4)


# Faulty tables
def test_too_few_rows_in_range(tmp_path):
    levels = numpy.array([0.0, 0.05, VDD / 2, VDD / 2 + 0.1, VDD])
    sweep(tmp_path, numpy.full(5, 200.0), numpy.full(5, 200.0), levels=levels)
    assert_fails(*run_script(tmp_path))


def test_zero_current(tmp_path):
    currents = numpy.full(10, CURRENT)
    currents[3] = 0
    sweep(tmp_path, numpy.full(10, 200.0), numpy.full(10, 200.0), current=currents)
    assert_fails(*run_script(tmp_path))


@pytest.mark.parametrize("row", [0, 6])
def test_wrong_sign(tmp_path, row):
    sweep(tmp_path, numpy.full(10, 200.0), numpy.full(10, 200.0))
    path = tmp_path / "resistance.txt"
    lines = path.read_text().splitlines()
    values = lines[row + 1].split()
    values[-1] = f"{-float(values[-1]):.15e}"
    lines[row + 1] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))


def test_missing_file(tmp_path):
    assert_fails(*run_script(tmp_path))


def test_header_only(tmp_path):
    write_table(tmp_path / "resistance.txt", NAMES, [])
    assert_fails(*run_script(tmp_path))


def test_missing_column(tmp_path):
    write_table(tmp_path / "resistance.txt", NAMES[:-1], [(VDD, 0.5, 0.49, 0.5, 0.49)] * 5)
    assert_fails(*run_script(tmp_path))


def test_garbled(tmp_path):
    sweep(tmp_path, numpy.full(10, 200.0), numpy.full(10, 200.0))
    path = tmp_path / "resistance.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4][: len(lines[4]) // 2]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))
