# SFDR script tests

import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "sfdr.py"
AMPLITUDE = 0.8


def run_script(folder, *options):
    return run_measure(SCRIPT, folder, *options)


def record(folder, order=3, dbc=-70.0, spur_degrees=40.0, spur_bin=None, samples=64, tone_bin=31):
    n = numpy.arange(samples)
    phase = 2 * math.pi * tone_bin * n / samples + 0.7
    values = AMPLITUDE * numpy.cos(phase)
    spur = AMPLITUDE * 10 ** (dbc / 20)
    if spur_bin is None:
        values += spur * numpy.cos(order * phase + math.radians(spur_degrees))
    else:
        values += spur * numpy.cos(2 * math.pi * spur_bin * n / samples + 0.7 + math.radians(spur_degrees))
    write_table(folder / "sfdr_samples.txt", ["index", "value"], zip(n, values))


def phase_step(first, second):
    return (second - first) % 360


# Third harmonic
def test_third_harmonic(tmp_path):
    record(tmp_path)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert figures["spur_bin"] == 29
    assert figures["spur_phase_deg"] == pytest.approx(40, abs=1)
    assert figures["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["hd2_dbc"] == -240


def test_figure_lines_only(tmp_path):
    record(tmp_path)
    result, figures = run_script(tmp_path)
    assert list(figures) == ["sfdr_db", "spur_bin", "spur_phase_deg", "fundamental_v", "hd2_dbc", "hd3_dbc"]
    assert all(re.fullmatch(r"[a-z_0-9]+ = -?[0-9]+(\.[0-9]+)?", line) for line in result.stdout.splitlines())


def test_run_folder_from_environment(tmp_path):
    record(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "spur_bin = 29" in result.stdout.splitlines()


# Spur on other bins
def test_second_harmonic_folds(tmp_path):
    record(tmp_path, order=2, dbc=-66.0)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spur_bin"] == 2
    assert figures["sfdr_db"] == pytest.approx(66, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-66, abs=0.1)
    assert figures["spur_phase_deg"] == pytest.approx(40, abs=1)


def test_spur_off_the_harmonics(tmp_path):
    record(tmp_path, spur_bin=10, spur_degrees=-25.0)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spur_bin"] == 10
    assert figures["spur_phase_deg"] == pytest.approx(-25, abs=1)


def test_largest_spur_wins(tmp_path):
    n = numpy.arange(64)
    phase = 2 * math.pi * 31 * n / 64
    values = AMPLITUDE * (numpy.cos(phase) + 1e-3 * numpy.cos(3 * phase) + 3e-3 * numpy.cos(2 * phase))
    write_table(tmp_path / "sfdr_samples.txt", ["index", "value"], zip(n, values))
    result, figures = run_script(tmp_path)
    assert figures["spur_bin"] == 2
    assert figures["sfdr_db"] == pytest.approx(-20 * math.log10(3e-3), abs=0.01)


# Sign of the spur
@pytest.mark.parametrize("order", [2, 3])
def test_flipped_harmonic(tmp_path, order):
    record(tmp_path, order=order)
    _, plain = run_script(tmp_path)
    record(tmp_path, order=order, spur_degrees=40.0 + 180.0)
    _, flipped = run_script(tmp_path)
    assert flipped["sfdr_db"] == pytest.approx(plain["sfdr_db"], abs=0.01)
    assert flipped["spur_bin"] == plain["spur_bin"]
    assert phase_step(plain["spur_phase_deg"], flipped["spur_phase_deg"]) == pytest.approx(180, abs=1)


# Options
def test_longer_record(tmp_path):
    record(tmp_path, samples=128, tone_bin=63, dbc=-72.0)
    result, figures = run_script(tmp_path, "--samples", "128", "--bin", "63")
    assert result.returncode == 0, result.stderr
    assert figures["spur_bin"] == 61
    assert figures["sfdr_db"] == pytest.approx(72, abs=0.1)


def test_plot(tmp_path):
    pytest.importorskip("matplotlib")
    record(tmp_path)
    picture = tmp_path / "spectrum.png"
    result, figures = run_script(tmp_path, "--plot", str(picture))
    assert result.returncode == 0, result.stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 640
    assert int.from_bytes(header[20:24], "big") == 400


# Faulty records
def test_missing_file(tmp_path):
    assert_fails(*run_script(tmp_path))


def test_short_record(tmp_path):
    record(tmp_path)
    path = tmp_path / "sfdr_samples.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    assert_fails(*run_script(tmp_path))


def test_garbled_record(tmp_path):
    record(tmp_path)
    path = tmp_path / "sfdr_samples.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))


def test_nan_in_record(tmp_path):
    record(tmp_path)
    path = tmp_path / "sfdr_samples.txt"
    lines = path.read_text().splitlines()
    lines[5] = "  5.0 nan"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))


def test_missing_column(tmp_path):
    write_table(tmp_path / "sfdr_samples.txt", ["index", "sample"], [(i, 0.1 * i) for i in range(64)])
    assert_fails(*run_script(tmp_path))


def test_silent_record(tmp_path):
    write_table(tmp_path / "sfdr_samples.txt", ["index", "value"], [(i, 0.0) for i in range(64)])
    assert_fails(*run_script(tmp_path))


def test_index_gap(tmp_path):
    rows = [(i + (i > 40), 0.1 * math.cos(i)) for i in range(64)]
    write_table(tmp_path / "sfdr_samples.txt", ["index", "value"], rows)
    assert_fails(*run_script(tmp_path))
