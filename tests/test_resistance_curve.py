# Track resistance curve script tests

import subprocess
import sys

import numpy
import pytest

from measure_run import ROOT, write_table

SCRIPT = ROOT / "scripts" / "resistance_curve.py"
NAMES = ["vdd", "vin_p", "vdac_p", "vin_n", "vdac_n", "current"]
VDD = 1.2
LEVELS = numpy.linspace(0, VDD, 5)
CURRENT = 20e-6


def sweep(folder, corner, ohms_p, ohms_n, levels_n=None):
    path = folder / corner / "resistance"
    path.mkdir(parents=True)
    levels_n = VDD - LEVELS if levels_n is None else levels_n
    rows = [(VDD, vin_p, vin_p - r_p * CURRENT, vin_n, vin_n - r_n * CURRENT, CURRENT)
            for vin_p, r_p, vin_n, r_n in zip(LEVELS, ohms_p, levels_n, ohms_n)]
    write_table(path / "resistance.txt", NAMES, rows)


def run_script(*options):
    print(f"running {SCRIPT.name} {' '.join(map(str, options))}", file=sys.stderr)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, options)], cwd=ROOT, capture_output=True, text=True)


def read_csv(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


# Known sweep, side N matched by input level
def test_known_sweep(tmp_path):
    ohms_p = numpy.array([100, 110, 120, 130, 140.0])
    ohms_n = numpy.array([300, 250, 200, 150, 105.0])
    sweep(tmp_path, "tt", ohms_p, ohms_n)
    table = tmp_path / "curve.csv"
    result = run_script("--parameters", tmp_path, "--corners", "tt", "--table", table)
    assert result.returncode == 0, result.stderr
    rows = read_csv(table)
    assert [float(row["input_v"]) for row in rows] == pytest.approx(LEVELS, abs=1e-4)
    assert [float(row["side_p_ohm"]) for row in rows] == pytest.approx(ohms_p, abs=0.01)
    assert [float(row["side_n_ohm"]) for row in rows] == pytest.approx(ohms_n[::-1], abs=0.01)


# Missing and unmatched sweeps
def test_missing_corner(tmp_path):
    sweep(tmp_path, "tt", numpy.full(5, 150.0), numpy.full(5, 150.0))
    result = run_script("--parameters", tmp_path, "--corners", "tt,slow", "--table", tmp_path / "curve.csv")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "curve.csv").exists()


def test_unmatched_levels(tmp_path):
    sweep(tmp_path, "tt", numpy.full(5, 150.0), numpy.full(5, 150.0), levels_n=VDD - LEVELS + 0.05)
    result = run_script("--parameters", tmp_path, "--corners", "tt", "--table", tmp_path / "curve.csv")
    assert result.returncode != 0
    assert "no level" in result.stderr


def test_plot_without_table(tmp_path):
    result = run_script("--table", tmp_path / "none.csv", "--plot", tmp_path / "curve.png", "--plot-only")
    assert result.returncode != 0
    assert not (tmp_path / "curve.png").exists()
