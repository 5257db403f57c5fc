# Behavioural model tests

import math
import re
import shutil

import pytest

from measure_run import ROOT, run_measure
from model_run import bench_outputs, compile_model, fit, parameters, run_program

MODEL = ROOT / "model" / "amethyst_sampler.sv"
TESTBENCH = ROOT / "model" / "amethyst_sampler_tb.sv"
RECORD = ROOT / "model" / "record_tb.sv"
SFDR_SCRIPT = ROOT / "scripts" / "sfdr.py"
TYPICAL = {"switch_p": (152.7, 55.1, 8.0), "switch_n": (153.1, 55.3, 8.6), "pedestal_mv": 0.5,
           "droop_start": 0.776, "droop_stop": 0.7745}


@pytest.fixture
def fitted(tmp_path):
    folder = tmp_path / "parameters"
    bench_outputs(folder, **TYPICAL)
    result, _ = fit(folder)
    assert result.returncode == 0, result.stderr
    return folder


def run_testbench(tmp_path, parameter_folder, model=MODEL):
    result = compile_model(tmp_path, parameter_folder, [model, TESTBENCH])
    assert result.returncode == 0, result.stderr
    return run_program(tmp_path)


def summary(output):
    found = re.search(r"^model testbench: (\d+) passed, (\d+) failed$", output, flags=re.MULTILINE)
    assert found, output
    return int(found.group(1)), int(found.group(2))


def edited_model(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    path = tmp_path / "edited_model.sv"
    path.write_text(text.replace(old, new))
    return path


# Self-checking testbench
def test_testbench_passes(tmp_path, fitted):
    result = run_testbench(tmp_path, fitted)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result.stdout) == (9, 0)
    for name in ["dc_held", "sampled_delay", "step_1_tau", "step_2_tau", "tone_amplitude", "tone_phase",
                 "clock_unknown"]:
        assert f"pass {name}:" in result.stdout


def test_testbench_catches_pedestal_sign(tmp_path, fitted):
    model = edited_model(tmp_path, "bottom_p - top_p + PEDESTAL_V / 2.0", "bottom_p - top_p - PEDESTAL_V / 2.0")
    model.write_text(model.read_text().replace("bottom_n - top_n - PEDESTAL_V / 2.0", "bottom_n - top_n + PEDESTAL_V / 2.0"))
    result = run_testbench(tmp_path, fitted, model)
    assert result.returncode != 0
    assert "FAIL dc_held" in result.stdout


def test_testbench_catches_double_time_constant(tmp_path, fitted):
    model = edited_model(tmp_path, "source_siemens = 1.0 / (SOURCE_OHM + switch_ohm);",
                         "source_siemens = 0.5 / (SOURCE_OHM + switch_ohm);")
    result = run_testbench(tmp_path, fitted, model)
    assert result.returncode != 0
    assert "FAIL step_1_tau" in result.stdout


def test_testbench_catches_inverted_output(tmp_path, fitted):
    model = edited_model(tmp_path, "dac_p = bottom_p - top_p;\n      dac_n = bottom_n - top_n;",
                         "dac_p = bottom_n - top_n;\n      dac_n = bottom_p - top_p;")
    result = run_testbench(tmp_path, fitted, model)
    assert result.returncode != 0
    assert "FAIL step_1_tau" in result.stdout


def test_testbench_catches_hidden_unknown(tmp_path, fitted):
    model = edited_model(tmp_path, "      tracking = 1'bx;\n      sampled = 1'bx;\n", "")
    model.write_text(model.read_text().replace("if (unknown) begin", "if (1'b0) begin"))
    result = run_testbench(tmp_path, fitted, model)
    assert result.returncode != 0
    assert "FAIL clock_unknown" in result.stdout


# Parameter file
def test_missing_parameter_file(tmp_path, fitted):
    (fitted / "amethyst_parameters.svh").unlink()
    result = compile_model(tmp_path, fitted, [MODEL, TESTBENCH])
    assert result.returncode != 0


def test_garbled_parameter_file(tmp_path, fitted):
    path = fitted / "amethyst_parameters.svh"
    lines = path.read_text().splitlines()
    lines[6] = lines[6][: len(lines[6]) // 2]
    path.write_text("\n".join(lines) + "\n")
    result = compile_model(tmp_path, fitted, [MODEL, TESTBENCH])
    assert result.returncode != 0


def test_parameter_missing_from_file(tmp_path, fitted):
    path = fitted / "amethyst_parameters.svh"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if "PLATE_OHM" not in line))
    result = compile_model(tmp_path, fitted, [MODEL, TESTBENCH])
    assert result.returncode != 0


def test_negative_resistance_stops(tmp_path, fitted):
    path = fitted / "amethyst_parameters.svh"
    text = re.sub(r"RESISTANCE_N0 = [^;]+;", "RESISTANCE_N0 = -1.0e+02;", path.read_text())
    path.write_text(text)
    result = run_testbench(tmp_path, fitted)
    assert result.returncode != 0
    assert "resistance not positive" in result.stdout + result.stderr


# Record against a known curvature
def record(tmp_path, parameter_folder, samples, tone_bin, vppd):
    result = compile_model(tmp_path, parameter_folder, [MODEL, RECORD], program="record.vvp",
                           overrides=["record_tb.STEP_NS=0.05"])
    assert result.returncode == 0, result.stderr
    result = run_program(tmp_path, "record.vvp", [f"+samples={samples}", f"+bin={tone_bin}", f"+vppd={vppd}",
                                                  f"+record={tmp_path / 'sfdr_samples.txt'}"])
    assert result.returncode == 0, result.stdout + result.stderr
    result, figures = run_measure(SFDR_SCRIPT, tmp_path, "--samples", str(samples), "--bin", str(tone_bin))
    assert result.returncode == 0, result.stderr
    return figures


def third_harmonic_dbc(values, vppd, frequency):
    # Lag of each side tau(v) v' with tau = R(v) (Cd + Cb) + ..., so the
    # curvature leaves tau2 a^2 omega / 4 of the tone on the third harmonic.
    capacitance = values["DAC_F"] + values["BOTTOM_F"]
    tau2 = (values["RESISTANCE_P2"] + values["RESISTANCE_N2"]) / 2 * capacitance
    side = vppd / 4
    return 20 * math.log10(tau2 * side**2 * 2 * math.pi * frequency / 4)


@pytest.mark.parametrize("curvature", [8.0, 16.0])
def test_record_third_harmonic(tmp_path, curvature):
    folder = tmp_path / "parameters"
    bench_outputs(folder, switch_p=(150.0, 50.0, curvature), switch_n=(150.0, 50.0, curvature))
    fit(folder)
    figures = record(tmp_path, folder, 64, 31, 1.6)
    expected = -third_harmonic_dbc(parameters(folder), 1.6, 31 / 64 * 10e6)
    print(f"SFDR {figures['sfdr_db']:.2f} dB, {expected:.2f} dB expected")
    assert figures["spur_bin"] == 29
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["fundamental_v"] == pytest.approx(0.8, rel=1e-3)


def test_record_linear_switch(tmp_path):
    folder = tmp_path / "parameters"
    bench_outputs(folder, switch_p=(150.0, 50.0, 0.0), switch_n=(150.0, 50.0, 0.0))
    fit(folder)
    figures = record(tmp_path, folder, 64, 31, 1.6)
    assert figures["sfdr_db"] > 120
