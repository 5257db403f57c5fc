# Model parameter fit tests

import pytest

from measure_run import assert_fails
from model_run import CONSTANTS, SUPPLY, bench_outputs, fit, parameters


# Known curves
def test_known_curves(tmp_path):
    bench_outputs(tmp_path)
    result, figures = fit(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["switch_p_ohm"] == pytest.approx(150, abs=1e-3)
    assert figures["switch_p_slope_ohm_per_v"] == pytest.approx(50, abs=1e-3)
    assert figures["switch_p_curvature_ohm_per_v2"] == pytest.approx(10, abs=1e-3)
    assert figures["switch_n_ohm"] == pytest.approx(160, abs=1e-3)
    assert figures["switch_n_slope_ohm_per_v"] == pytest.approx(-40, abs=1e-3)
    assert figures["switch_n_curvature_ohm_per_v2"] == pytest.approx(6, abs=1e-3)


def test_parameter_file(tmp_path):
    bench_outputs(tmp_path)
    result, _ = fit(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parameters(tmp_path)
    assert values["SUPPLY_V"] == pytest.approx(SUPPLY)
    assert values["RESISTANCE_MIDDLE_V"] == pytest.approx(SUPPLY / 2)
    assert values["RESISTANCE_LOW_V"] == pytest.approx(0, abs=1e-12)
    assert values["RESISTANCE_HIGH_V"] == pytest.approx(SUPPLY)
    assert values["RESISTANCE_P2"] == pytest.approx(10, abs=1e-3)
    assert values["RESISTANCE_N1"] == pytest.approx(-40, abs=1e-3)
    assert values["RESISTANCE_P4"] == pytest.approx(0, abs=1e-3)
    assert values["SOURCE_OHM"] == CONSTANTS["source_ohm"]
    assert values["PLATE_OHM"] == CONSTANTS["plate_ohm"]
    assert values["DAC_F"] == pytest.approx(1010e-15)
    assert values["BOTTOM_F"] == pytest.approx(107e-15)
    assert values["TOP_F"] == pytest.approx(20e-15)
    assert values["SAMPLED_DELAY_NS"] == pytest.approx(6.9)


def test_quartic_curve(tmp_path):
    bench_outputs(tmp_path, switch_p=(150.0, 50.0, 10.0, 3.0, -2.0))
    _, figures = fit(tmp_path)
    assert parameters(tmp_path)["RESISTANCE_P3"] == pytest.approx(3, abs=1e-3)
    assert parameters(tmp_path)["RESISTANCE_P4"] == pytest.approx(-2, abs=1e-3)
    assert figures["switch_p_curvature_ohm_per_v2"] == pytest.approx(10, abs=1e-3)


# Sides and signs
def test_sides_kept_apart(tmp_path):
    bench_outputs(tmp_path, switch_p=(160.0, -40.0, 6.0), switch_n=(150.0, 50.0, 10.0))
    _, figures = fit(tmp_path)
    assert figures["switch_p_slope_ohm_per_v"] == pytest.approx(-40, abs=1e-3)
    assert figures["switch_n_slope_ohm_per_v"] == pytest.approx(50, abs=1e-3)


def test_double_resistance(tmp_path):
    bench_outputs(tmp_path, switch_p=(300.0, 100.0, 20.0), switch_n=(300.0, 100.0, 20.0))
    _, figures = fit(tmp_path)
    assert figures["switch_p_ohm"] == pytest.approx(300, abs=1e-3)
    assert figures["switch_n_curvature_ohm_per_v2"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("bench_mv", [0.25, -0.4])
def test_pedestal_referred_to_input(tmp_path, bench_mv):
    bench_outputs(tmp_path, pedestal_mv=bench_mv)
    _, figures = fit(tmp_path)
    assert figures["pedestal_mv"] == pytest.approx(-bench_mv, abs=1e-4)
    assert parameters(tmp_path)["PEDESTAL_V"] == pytest.approx(-bench_mv / 1000)


def test_droop_rate(tmp_path):
    bench_outputs(tmp_path, droop_start=0.8, droop_stop=0.7992)
    _, figures = fit(tmp_path)
    assert figures["droop_ppm_per_ns"] == pytest.approx(10, abs=1e-3)
    bench_outputs(tmp_path, droop_start=0.8, droop_stop=0.8008)
    _, figures = fit(tmp_path)
    assert figures["droop_ppm_per_ns"] == pytest.approx(-10, abs=1e-3)


def test_droop_on_negative_hold(tmp_path):
    bench_outputs(tmp_path, droop_start=-0.8, droop_stop=-0.7992)
    _, figures = fit(tmp_path)
    assert figures["droop_ppm_per_ns"] == pytest.approx(10, abs=1e-3)


# Missing and garbled inputs
@pytest.mark.parametrize("path", ["resistance/resistance.txt", "constants/run.log", "pedestal/run.log",
                                  "droop/run.log"])
def test_missing_input(tmp_path, path):
    bench_outputs(tmp_path)
    (tmp_path / path).unlink()
    assert_fails(*fit(tmp_path))
    assert not (tmp_path / "amethyst_parameters.svh").exists()


def test_garbled_table(tmp_path):
    bench_outputs(tmp_path)
    path = tmp_path / "resistance" / "resistance.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*fit(tmp_path))


def test_row_off_the_curve(tmp_path):
    bench_outputs(tmp_path)
    path = tmp_path / "resistance" / "resistance.txt"
    lines = path.read_text().splitlines()
    values = lines[7].split()
    values[3] = f"{float(values[2]) - 1.2 * (float(values[2]) - float(values[3])):.15e}"
    lines[7] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*fit(tmp_path))


def test_too_few_rows(tmp_path):
    bench_outputs(tmp_path)
    path = tmp_path / "resistance" / "resistance.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    assert_fails(*fit(tmp_path))


def test_value_not_printed(tmp_path):
    bench_outputs(tmp_path)
    path = tmp_path / "droop" / "run.log"
    path.write_text(path.read_text().replace("sampled_after_ns = 6.9", "error: sampled rose late"))
    assert_fails(*fit(tmp_path))


def test_garbled_value(tmp_path):
    bench_outputs(tmp_path)
    path = tmp_path / "pedestal" / "run.log"
    path.write_text("pedestal_mv = 0.2x5\n")
    assert_fails(*fit(tmp_path))


def test_nan_value(tmp_path):
    constants = dict(CONSTANTS, plate_ohm="nan")
    bench_outputs(tmp_path, constants=constants)
    assert_fails(*fit(tmp_path))


def test_negative_constant(tmp_path):
    constants = dict(CONSTANTS, dac_ff=-1010.0)
    bench_outputs(tmp_path, constants=constants)
    assert_fails(*fit(tmp_path))
