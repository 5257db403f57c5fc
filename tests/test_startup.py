# Start-up script tests


import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "startup.py"
NAMES = ["time", "vdd", "track", "gate_p", "in_p", "gate_n", "in_n"]
STEP = 1e-9
PERIOD = 100e-9
HIGH = 50e-9
EDGE = 2e-9
RAMP = 1999.5e-9
FIRST_AFTER_RAMP = 18


def run_script(folder, *options):
    return run_measure(SCRIPT, folder, *options)


def record(folder, conducts, offset=20e-9, end=4e-6, peak=1.2):
    # The supply ramps to 1.08 V at 1.8 us, and phase k starts at k * PERIOD + offset
    time = numpy.arange(round(end / STEP) + 1) * STEP
    vdd = peak * numpy.minimum(time / RAMP, 1)
    phase = numpy.floor((time - offset) / PERIOD).astype(int)
    within = time - offset - phase * PERIOD
    pulse = numpy.clip(numpy.minimum(within, HIGH + EDGE - within) / EDGE, 0, 1)
    columns = {"time": time, "vdd": vdd, "track": vdd * pulse, "in_p": 0.5 * vdd, "in_n": 0.4 * vdd}
    for side in "pn":
        boost = numpy.array([0.9 if conducts(k, side) else 0.6 for k in phase])
        columns[f"gate_{side}"] = columns[f"in_{side}"] + boost * vdd * pulse
    write_table(folder / "startup.txt", NAMES, zip(*(columns[name] for name in NAMES)))


def start_us(k, offset=20e-9):
    return (k * PERIOD + offset + EDGE / 2) * 1e6


# Counting late phases
def test_first_phase_conducts(tmp_path):
    record(tmp_path, lambda k, side: True)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["late_tracks"] == 0
    assert figures["first_conducting_us"] == pytest.approx(start_us(FIRST_AFTER_RAMP), abs=1e-3)


def test_two_late_phases(tmp_path):
    record(tmp_path, lambda k, side: k not in (FIRST_AFTER_RAMP, FIRST_AFTER_RAMP + 1))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["late_tracks"] == 2
    assert figures["first_conducting_us"] == pytest.approx(start_us(FIRST_AFTER_RAMP + 2), abs=1e-3)


@pytest.mark.parametrize("failing", ["p", "n"])
def test_one_side_fails(tmp_path, failing):
    record(tmp_path, lambda k, side: not (k == FIRST_AFTER_RAMP and side == failing))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["late_tracks"] == 1


def test_phase_before_supply_not_counted(tmp_path):
    record(tmp_path, lambda k, side: k >= FIRST_AFTER_RAMP, offset=80e-9)
    _, figures = run_script(tmp_path)
    assert figures["late_tracks"] == 0
    assert figures["first_conducting_us"] == pytest.approx(start_us(FIRST_AFTER_RAMP, 80e-9), abs=1e-3)


def test_conducting_phase_before_supply_ignored(tmp_path):
    # Phase 17 starts just before vdd reaches 1.08 V and ends after it
    record(tmp_path, lambda k, side: k != FIRST_AFTER_RAMP, offset=80e-9)
    _, figures = run_script(tmp_path)
    assert figures["late_tracks"] == 1
    assert figures["first_conducting_us"] == pytest.approx(start_us(FIRST_AFTER_RAMP + 1, 80e-9), abs=1e-3)


def test_last_full_phase(tmp_path):
    record(tmp_path, lambda k, side: k == 39)
    _, figures = run_script(tmp_path)
    assert figures["late_tracks"] == 39 - FIRST_AFTER_RAMP
    assert figures["first_conducting_us"] == pytest.approx(start_us(39), abs=1e-3)


def test_partial_phase_not_counted(tmp_path):
    record(tmp_path, lambda k, side: k == 39, end=3.945e-6)
    result, figures = run_script(tmp_path)
    assert_fails(result, figures)
    assert "undecided" in result.stderr


def test_lower_vmin(tmp_path):
    record(tmp_path, lambda k, side: True)
    _, figures = run_script(tmp_path, "--vmin", "0.6")
    assert figures["late_tracks"] == 0
    assert figures["first_conducting_us"] == pytest.approx(start_us(10), abs=1e-3)


# Undecided records
def test_nothing_conducts(tmp_path):
    record(tmp_path, lambda k, side: False)
    result, figures = run_script(tmp_path)
    assert_fails(result, figures)
    assert "undecided" in result.stderr


def test_supply_never_ready(tmp_path):
    record(tmp_path, lambda k, side: True, peak=1.05)
    assert_fails(*run_script(tmp_path))


def test_no_full_phase_after_supply(tmp_path):
    record(tmp_path, lambda k, side: True, end=1.85e-6)
    assert_fails(*run_script(tmp_path))


# Faulty tables
def test_missing_file(tmp_path):
    assert_fails(*run_script(tmp_path))


def test_missing_column(tmp_path):
    record(tmp_path, lambda k, side: True)
    path = tmp_path / "startup.txt"
    path.write_text(path.read_text().replace("gate_n", "gate_x", 1))
    assert_fails(*run_script(tmp_path))


def test_garbled(tmp_path):
    record(tmp_path, lambda k, side: True)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[2500] = lines[2500].replace("e", "E+", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))
