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


# Forward junctions
JUNCTION_DECK = Path(__file__).resolve().parent / "cases" / "junction" / "run.sp"
JUNCTION_NODES = ["vdd", "nd", "ng", "ns", "pd", "pg", "ps", "well"]
JUNCTION_BASELINE_MV = -600.0


def junction_record(folder, changes=(), drop=()):
    # Drains and sources at 0.6 V, the well at 1.2 V: every junction is 0.6 V reverse
    shutil.copy(JUNCTION_DECK, folder / "run.sp")
    voltage = {node: numpy.full(ROWS, 1.2 if node in ("vdd", "well") else 0.6) for node in JUNCTION_NODES}
    for row, node, value in changes:
        voltage[node][row] = value
    names = ["time"] + [node for node in JUNCTION_NODES if node not in drop]
    columns = [numpy.arange(ROWS) * 1e-9] + [voltage[node] for node in names[1:]]
    write_table(folder / "stress.txt", names, zip(*columns))


def junction_log(result):
    return [line for line in result.stderr.splitlines() if " mV forward " in line]


def test_junction_baseline(tmp_path):
    junction_record(tmp_path)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(JUNCTION_BASELINE_MV, abs=0.01)
    assert "1 n-wells" in result.stderr
    assert len(junction_log(result)) == 5


def test_junction_on_stress_case(tmp_path):
    # Nodes at 0.6 V between 0 V and a 1.2 V well
    record(tmp_path)
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(-600, abs=0.01)
    assert figures["excess_mv"] == pytest.approx(BASELINE_MV, abs=0.01)


@pytest.mark.parametrize(
    "changes, forward_mv, label",
    [
        ([(3, "ns", -0.3)], 300, "xdut.xmn source junction"),
        ([(3, "nd", -0.15)], 150, "xdut.xmn drain junction"),
        ([(3, "ps", 1.5)], 300, "xdut.xmp source junction"),
        ([(3, "pd", 1.35)], 150, "xdut.xmp drain junction"),
        ([(3, "well", -0.3), (3, "ps", -0.5), (3, "pd", -0.5)], 300, "n-well well junction"),
    ],
    ids=["nmos_source", "nmos_drain", "pmos_source", "pmos_drain", "well"],
)
def test_known_forward_junction(tmp_path, changes, forward_mv, label):
    junction_record(tmp_path, changes)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(forward_mv, abs=0.01)
    worst = junction_log(result)[0]
    assert label in worst
    assert f"at {3e-9:.6g} s" in worst


def test_junction_scales_with_bias(tmp_path):
    # Twice the forward bias must read twice the figure
    readings = []
    for volts in (0.1, 0.2):
        folder = tmp_path / f"bias_{volts}"
        folder.mkdir()
        junction_record(folder, [(5, "nd", -volts)])
        _, figures = run_script(folder)
        readings.append(figures["junction_mv"])
    assert readings == [pytest.approx(100, abs=0.01), pytest.approx(200, abs=0.01)]


@pytest.mark.parametrize(
    "changes, label",
    [
        ([(4, "ns", 0.3), (4, "nd", 0.35)], "xdut.xmn source"),
        ([(4, "ps", 0.9), (4, "pd", 0.85)], "xdut.xmp source"),
        ([(4, "well", 0.3), (4, "ps", -0.1), (4, "pd", -0.1)], "n-well well"),
    ],
    ids=["nmos", "pmos", "well"],
)
def test_junction_sign(tmp_path, changes, label):
    # A terminal that moves toward its bulk lessens the reverse bias, never reads forward
    junction_record(tmp_path, changes)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(-300, abs=0.01)
    assert label in junction_log(result)[0]


@pytest.mark.parametrize("order", ["nmos_first", "pmos_first"])
def test_two_junctions_either_order(tmp_path, order):
    nmos, pmos = (0.25, 0.1) if order == "nmos_first" else (0.1, 0.25)
    junction_record(tmp_path, [(2, "ns", -nmos), (7, "pd", 1.2 + pmos)])
    result, figures = run_script(tmp_path)
    assert figures["junction_mv"] == pytest.approx(250, abs=0.01)
    first, second = junction_log(result)[:2]
    if order == "nmos_first":
        assert "xdut.xmn source" in first and f"at {2e-9:.6g} s" in first
        assert "xdut.xmp drain" in second and " 100.00 mV forward" in second
    else:
        assert "xdut.xmp drain" in first and f"at {7e-9:.6g} s" in first
        assert "xdut.xmn source" in second and " 100.00 mV forward" in second


@pytest.mark.parametrize("order", ["well_first", "drain_first"])
def test_well_and_drain_either_order(tmp_path, order):
    well, drain = (0.2, 0.05) if order == "well_first" else (0.05, 0.2)
    junction_record(tmp_path, [(1, "well", -well), (1, "ps", -well), (1, "pd", -well), (8, "nd", -drain)])
    result, figures = run_script(tmp_path)
    assert figures["junction_mv"] == pytest.approx(200, abs=0.01)
    expected = "n-well well" if order == "well_first" else "xdut.xmn drain"
    assert expected in junction_log(result)[0]


def test_junction_excess_unchanged(tmp_path):
    # The whole NMOS pulled below its bulk is forward but not overstressed
    junction_record(tmp_path, [(6, "nd", -0.3), (6, "ng", -0.3), (6, "ns", -0.3)])
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(300, abs=0.01)
    assert figures["excess_mv"] == pytest.approx(-600, abs=0.01)


def test_junction_start(tmp_path):
    junction_record(tmp_path, [(1, "ns", -0.4), (6, "pd", 1.3)])
    _, figures = run_script(tmp_path, "--start", "2e-9")
    assert figures["junction_mv"] == pytest.approx(100, abs=0.01)


def test_junction_substrate_option(tmp_path):
    # The well is 0.3 V forward against a substrate node at 0.5 V
    junction_record(tmp_path, [(4, "well", 0.2), (4, "ps", 0.1), (4, "pd", 0.1)])
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    lines = [lines[0] + " sub"] + [line + " 5.0e-01" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_script(tmp_path, "--substrate", "sub")
    assert result.returncode == 0, result.stderr
    assert figures["junction_mv"] == pytest.approx(300, abs=0.01)
    assert "n-well well" in junction_log(result)[0]


def test_junction_missing_substrate(tmp_path):
    junction_record(tmp_path)
    result, figures = run_script(tmp_path, "--substrate", "sub")
    assert_fails(result, figures)
    assert "sub" in result.stderr


def test_junction_missing_well(tmp_path):
    junction_record(tmp_path, drop=["well"])
    result, figures = run_script(tmp_path)
    assert_fails(result, figures)
    assert "well" in result.stderr


def test_junction_garbled(tmp_path):
    junction_record(tmp_path, [(3, "ns", -0.3)])
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))


def test_junction_missing_table(tmp_path):
    junction_record(tmp_path)
    (tmp_path / "stress.txt").unlink()
    assert_fails(*run_script(tmp_path))
