# Opening-time script tests

import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "opening.py"
NAMES = ["time", "vdd", "early", "gate_p", "in_p", "gate_n", "in_n", "sampled", "plate_p", "plate_n"]
STEP = 0.01e-9
PERIOD = 100e-9
INSTANT = 50e-9
SUPPLY = 1.2
PAIRS = ["--instant", "early", "--pair", "gate_p", "in_p", "--pair", "gate_n", "in_n"]
SAMPLED_DELAY = 5e-9
PLATES = ["--plate", "plate_p", "--plate", "plate_n", "--sampled", "sampled"]


def run_script(folder, *options):
    return run_measure(SCRIPT, folder, *PAIRS, *options)


def record(folder, delays_p, delays_n=None, fall=0.5e-9, dips=(), sampled_delay=SAMPLED_DELAY, skipped=()):
    # Gate less input falls linearly from VDD to 0 over 'fall', and crosses
    # 0.3 V at the given delay after each sampling instant. sampled rises
    # through VDD/2 at the given delay after each instant but in the skipped
    # periods, and each dip
    # (period, plate, time after the instant, lowest voltage) is a
    # triangle 0.4 ns wide on a plate that otherwise sits at 0 V.
    delays_n = delays_n or delays_p
    periods = len(delays_p)
    time = numpy.arange(round(periods * PERIOD / STEP) + 1) * STEP
    period = numpy.minimum(numpy.floor(time / PERIOD).astype(int), periods - 1)
    within = time - period * PERIOD
    early = SUPPLY * numpy.clip((within - INSTANT) / 0.1e-9 + 0.5, 0, 1)
    columns = {"time": time, "vdd": numpy.full_like(time, SUPPLY), "early": early,
               "in_p": numpy.full_like(time, 0.4), "in_n": numpy.full_like(time, 0.8)}
    for side, delays in (("p", delays_p), ("n", delays_n)):
        start = INSTANT + numpy.array(delays)[period] - fall * (1 - 0.3 / SUPPLY)
        overdrive = SUPPLY * numpy.clip(1 - (within - start) / fall, 0, 1)
        columns[f"gate_{side}"] = columns[f"in_{side}"] + overdrive
    columns["sampled"] = SUPPLY * numpy.clip((within - INSTANT - sampled_delay) / 0.1e-9 + 0.5, 0, 1)
    columns["sampled"][numpy.isin(period, skipped)] = 0.0
    for plate in ("plate_p", "plate_n"):
        columns[plate] = numpy.zeros_like(time)
    for number, plate, after, lowest in dips:
        centre = number * PERIOD + INSTANT + after
        columns[plate] = numpy.minimum(columns[plate], lowest * numpy.clip(1 - numpy.abs(time - centre) / 0.2e-9, 0, 1))
    write_table(folder / "stress.txt", NAMES, zip(*(columns[name] for name in NAMES)))


# Known delays
@pytest.mark.parametrize("delay", [1.5e-9, 3e-9])
def test_known_delay(tmp_path, delay):
    record(tmp_path, [delay, delay])
    result, figures = run_script(tmp_path, "--vdd", "vdd")
    assert result.returncode == 0, result.stderr
    assert figures["open_ns"] == pytest.approx(delay * 1e9, abs=0.02)


@pytest.mark.parametrize("delays", [[1e-9, 4e-9], [4e-9, 1e-9]])
def test_latest_hold_either_order(tmp_path, delays):
    record(tmp_path, delays)
    _, figures = run_script(tmp_path)
    assert figures["open_ns"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("late", ["p", "n"])
def test_latest_side(tmp_path, late):
    early, slow = [2e-9, 2e-9], [2e-9, 3.5e-9]
    record(tmp_path, slow if late == "p" else early, slow if late == "n" else early)
    _, figures = run_script(tmp_path)
    assert figures["open_ns"] == pytest.approx(3.5, abs=0.02)


def test_start_skips_first_hold(tmp_path):
    record(tmp_path, [6e-9, 2e-9])
    _, figures = run_script(tmp_path, "--start", "90e-9")
    assert figures["open_ns"] == pytest.approx(2.0, abs=0.02)


def test_level(tmp_path):
    # A level of 0.6 V is crossed earlier by half the 0.3 V gap of the fall
    record(tmp_path, [2e-9], fall=1.2e-9)
    _, figures = run_script(tmp_path, "--below", "0.6")
    assert figures["open_ns"] == pytest.approx(1.7, abs=0.02)


# Undecided records
def test_gate_never_falls(tmp_path):
    record(tmp_path, [2e-9, 80e-9])
    result, figures = run_script(tmp_path)
    assert_fails(result, figures)
    assert "stays" in result.stderr


def test_no_instant_after_start(tmp_path):
    record(tmp_path, [2e-9])
    assert_fails(*run_script(tmp_path, "--start", "60e-9"))


def test_no_pair(tmp_path):
    record(tmp_path, [2e-9])
    assert_fails(*run_measure(SCRIPT, tmp_path, "--instant", "early"))


# Faulty tables
def test_missing_file(tmp_path):
    assert_fails(*run_script(tmp_path))


def test_missing_column(tmp_path):
    record(tmp_path, [2e-9])
    path = tmp_path / "stress.txt"
    path.write_text(path.read_text().replace("gate_n", "gate_x", 1))
    assert_fails(*run_script(tmp_path))


def test_garbled(tmp_path):
    record(tmp_path, [2e-9])
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path))


# Floating plate
@pytest.mark.parametrize("lowest", [-0.035, -0.07])
def test_known_plate_dip(tmp_path, lowest):
    record(tmp_path, [2e-9, 2e-9], dips=[(0, "plate_p", 2e-9, lowest)])
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["float_plate_min_v"] == pytest.approx(lowest, abs=1e-4)
    assert figures["open_ns"] == pytest.approx(2.0, abs=0.02)


def test_plate_dips_outside_window(tmp_path):
    # Deeper dips before the instant and after sampled rises are not counted
    dips = [(0, "plate_p", -1e-9, -0.2), (0, "plate_n", SAMPLED_DELAY + 1e-9, -0.3), (0, "plate_p", 4.5e-9, -0.04)]
    record(tmp_path, [2e-9], dips=dips)
    result, figures = run_script(tmp_path, *PLATES)
    assert result.returncode == 0, result.stderr
    assert figures["float_plate_min_v"] == pytest.approx(-0.04, abs=1e-4)


@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_lowest_plate_either_order(tmp_path, order):
    deep, shallow = ("plate_p", "plate_n") if order == "p_first" else ("plate_n", "plate_p")
    record(tmp_path, [2e-9, 2e-9], dips=[(0, deep, 1e-9, -0.06), (1, shallow, 3e-9, -0.03)])
    result, figures = run_script(tmp_path, *PLATES)
    assert figures["float_plate_min_v"] == pytest.approx(-0.06, abs=1e-4)
    assert f"lowest floating plate: {deep}, -0.0600 V" in result.stderr


@pytest.mark.parametrize("order", ["first_deeper", "second_deeper"])
def test_lowest_hold_either_order(tmp_path, order):
    depths = (-0.08, -0.02) if order == "first_deeper" else (-0.02, -0.08)
    record(tmp_path, [2e-9, 2e-9], dips=[(0, "plate_n", 2e-9, depths[0]), (1, "plate_n", 2e-9, depths[1])])
    _, figures = run_script(tmp_path, *PLATES)
    assert figures["float_plate_min_v"] == pytest.approx(-0.08, abs=1e-4)


def test_plate_start_skips_first_hold(tmp_path):
    record(tmp_path, [2e-9, 2e-9], dips=[(0, "plate_p", 2e-9, -0.09), (1, "plate_p", 2e-9, -0.01)])
    _, figures = run_script(tmp_path, *PLATES, "--start", "90e-9")
    assert figures["float_plate_min_v"] == pytest.approx(-0.01, abs=1e-4)


def test_no_plate_no_figure(tmp_path):
    record(tmp_path, [2e-9], dips=[(0, "plate_p", 2e-9, -0.09)])
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"open_ns"}


def test_plate_without_sampled(tmp_path):
    record(tmp_path, [2e-9])
    assert_fails(*run_script(tmp_path, "--plate", "plate_p"))


def test_missing_sampled_column(tmp_path):
    record(tmp_path, [2e-9])
    path = tmp_path / "stress.txt"
    path.write_text(path.read_text().replace("sampled", "sampler", 1))
    assert_fails(*run_script(tmp_path, *PLATES))


def test_missing_plate_column(tmp_path):
    record(tmp_path, [2e-9])
    assert_fails(*run_script(tmp_path, *PLATES, "--plate", "plate_x"))


def test_sampled_never_rises(tmp_path):
    # sampled rises at the very end of the record, past the only window
    record(tmp_path, [2e-9], sampled_delay=PERIOD)
    result, figures = run_script(tmp_path, *PLATES)
    assert_fails(result, figures)
    assert "does not rise" in result.stderr


def test_sampled_skips_a_hold(tmp_path):
    # Without a rise in the first hold its window would run into the next one
    record(tmp_path, [2e-9, 2e-9], skipped=[0])
    result, figures = run_script(tmp_path, *PLATES)
    assert_fails(result, figures)
    assert "between the instants" in result.stderr
