# Device stress script tests

import shutil
from pathlib import Path

import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "stress.py"
NETLIST = Path(__file__).resolve().parent / "cases" / "stress"
NODES = ["vdd", "in_p", "out_p", "xdut.xp.gate", "in_n", "out_n", "xdut.xn.gate", "plate_p", "plate_n"]
ROWS = 10
BASELINE_MV = -600.0
PLATES = ("--plate", "plate_p", "--plate", "plate_n")


def run_script(folder, *options):
    return run_measure(SCRIPT, folder, *options)


def record(folder, changes=(), drop=()):
    # Every node idles at 0.6 V under 1.2 V, so the baseline excess is -600 mV
    for name in ("run.sp", "cells.spice"):
        shutil.copy(NETLIST / name, folder / name)
    voltage = {node: numpy.full(ROWS, 1.2 if node == "vdd" else 0.6) for node in NODES}
    for row, node, value in changes:
        voltage[node][row] = value
    names = ["time"] + [node for node in NODES if node not in drop] + ["vsupply#branch"]
    columns = [numpy.arange(ROWS) * 1e-9] + [voltage[node] for node in names[1:-1]] + [numpy.full(ROWS, -1e-6)]
    write_table(folder / "stress.txt", names, zip(*columns))


def gate_above(side, row, excess):
    return [(row, f"xdut.x{side}.gate", 0.6 + 1.2 + excess)]


# Known excess
def test_baseline(tmp_path):
    record(tmp_path)
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)
    assert "4 MOS devices" in result.stderr


def test_gate_source_excess(tmp_path):
    record(tmp_path, gate_above("p", 4, 0.15))
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(150, abs=0.01)
    assert "xdut.xp.xmn gs" in result.stderr


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("row", [0, 3, ROWS - 1])
def test_worst_anywhere(tmp_path, side, row):
    other = "n" if side == "p" else "p"
    record(tmp_path, gate_above(side, row, 0.12) + gate_above(other, (row + 5) % ROWS, 0.07))
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(120, abs=0.01)
    worst = result.stderr.splitlines()[-5]
    assert f"xdut.x{side}." in worst
    assert f"at {row * 1e-9:.6g} s" in worst


def test_drain_source_excess(tmp_path):
    record(tmp_path, [(6, "out_n", 0.6 + 1.29), (6, "xdut.xn.gate", 1.2)])
    _, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(90, abs=0.01)


def test_supply_at_each_instant(tmp_path):
    record(tmp_path, [(2, "vdd", 1.0), (2, "out_p", 0.6 + 1.1), (7, "out_p", 0.6 + 1.15)])
    _, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(100, abs=0.01)


# Gate-bulk while off
def test_gate_bulk_nmos_off(tmp_path):
    record(tmp_path, [(5, "xdut.xp.gate", 1.3), (5, "in_p", 1.4), (5, "out_p", 1.4)])
    result, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(100, abs=0.01)
    assert "xdut.xp.xmn gb" in result.stderr


def test_gate_bulk_nmos_on(tmp_path):
    record(tmp_path, [(5, "xdut.xp.gate", 1.3), (5, "in_p", 1.2), (5, "out_p", 1.2)])
    _, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)


def test_gate_bulk_pmos_off(tmp_path):
    record(tmp_path, [(5, "xdut.xn.gate", -0.1), (5, "in_n", -0.2), (5, "out_n", -0.2)])
    result, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(100, abs=0.01)
    assert "xdut.xn.xmp gb" in result.stderr


# Plates and start time
def test_plate_below_ground(tmp_path):
    record(tmp_path, [(8, "plate_n", -0.1)])
    result, figures = run_script(tmp_path, *PLATES)
    assert figures["excess_mv"] == pytest.approx(100, abs=0.01)
    assert "plate_n plate" in result.stderr


def test_plate_not_named(tmp_path):
    record(tmp_path, [(8, "plate_n", -0.1)])
    _, figures = run_script(tmp_path, "--plate", "plate_p")
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)


def test_start_skips_early_points(tmp_path):
    record(tmp_path, gate_above("p", 1, 0.3) + gate_above("n", 6, 0.05))
    _, figures = run_script(tmp_path, *PLATES, "--start", "2e-9")
    assert figures["excess_mv"] == pytest.approx(50, abs=0.01)


def test_supply_option(tmp_path):
    record(tmp_path)
    for name, old, new in (("stress.txt", "vdd ", "avdd"), ("run.sp", " vdd ", " avdd ")):
        path = tmp_path / name
        path.write_text(path.read_text().replace(old, new))
    result, figures = run_script(tmp_path, *PLATES, "--vdd", "avdd")
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)


# Faults
def test_missing_node(tmp_path):
    record(tmp_path, drop=["xdut.xn.gate"])
    result, figures = run_script(tmp_path, *PLATES)
    assert_fails(result, figures)
    assert "xdut.xn.gate" in result.stderr


def test_missing_plate(tmp_path):
    record(tmp_path, drop=["plate_n"])
    assert_fails(*run_script(tmp_path, *PLATES))


def test_missing_supply(tmp_path):
    record(tmp_path)
    assert_fails(*run_script(tmp_path, *PLATES, "--vdd", "vddx"))


def test_garbled_table(tmp_path):
    record(tmp_path)
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(" ", " ,", 2)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path, *PLATES))


def test_no_mos(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").write_text("* No devices\nr1 vdd 0 1k\n.end\n")
    assert_fails(*run_script(tmp_path, *PLATES))


def test_missing_netlist(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").unlink()
    assert_fails(*run_script(tmp_path, *PLATES))


def test_missing_include(tmp_path):
    record(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert_fails(*run_script(tmp_path, *PLATES))


def test_start_past_record(tmp_path):
    record(tmp_path)
    assert_fails(*run_script(tmp_path, *PLATES, "--start", "1e-6"))


# Devices of one instance only
def test_under_instance(tmp_path):
    record(tmp_path, gate_above("p", 4, 0.15) + gate_above("n", 6, 0.05))
    result, figures = run_script(tmp_path, "--under", "xdut.xn", *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(50, abs=0.01)
    assert "2 MOS devices" in result.stderr


def test_under_nothing(tmp_path):
    record(tmp_path)
    result, figures = run_script(tmp_path, "--under", "xbench", *PLATES)
    assert_fails(result, figures)


# Includes that name the project root
def test_include_from_root(tmp_path):
    record(tmp_path)
    deck = (tmp_path / "run.sp").read_text()
    (tmp_path / "cells.spice").unlink()
    (tmp_path / "run.sp").write_text(deck.replace(".include cells.spice", ".include tests/cases/stress/cells.spice"))
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)
