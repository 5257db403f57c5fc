# Conversion script tests

import re
import shutil
from pathlib import Path

import numpy
import pytest

from measure_run import ROOT, assert_fails, run_measure, write_table

SCRIPT = ROOT / "scripts" / "conversion.py"
CASES = Path(__file__).resolve().parent / "cases" / "conversion"
SUPPLY = 1.2
PERIOD = 100e-9
STEP = 0.25e-9
EDGE = 0.5e-9
RISE = 0.1e-9
FALL = 50.1e-9
SAMPLED_DELAY = 6e-9
TRIAL = FALL + 14e-9
CONVERSION_END = FALL + 42e-9
SOURCE_CHANGE = RISE + 3e-9
LINES = [f"dac_{side}{bit}" for side in "pn" for bit in [7, 6, 5, 4, 3, 2, 1, 0, "d"]]
BITS = [f"decision{bit}" for bit in range(7, -1, -1)]
REPLICA_BITS = [f"replica{bit}" for bit in range(7, -1, -1)]
NAMES = ["time", "vdd", "clock", "sampled", "source_p", "source_n", "plate_p", "plate_n",
         "replica_p", "replica_n", "trial", "sign", *BITS, "replica_sign", *REPLICA_BITS, *LINES]


def run_script(folder, cases, *options):
    return run_measure(SCRIPT, folder, "--cases", str(cases), "--start", "1e-7", *options)


def levels(code):
    # Sign first, 1 where plate_p was higher, then bits 7 to 0
    sign = 1 if code < 0 else 0
    magnitude = -code - 1 if sign else code
    return [sign] + [sign if magnitude >> bit & 1 else 1 - sign for bit in range(7, -1, -1)]


def ramp(within, start):
    return numpy.clip((within - start) / EDGE + 0.5, 0, 1)


def triangle(time, centre, height, width=1e-9):
    return height * numpy.clip(1 - numpy.abs(time - centre) / (width / 2), 0, 1)


def record(folder, cases, sampled_delay=SAMPLED_DELAY, changes=None, drop=()):
    # One warm-up period, then one case a period. Each case is a dict that
    # may give codes, replica codes, the held plates before and after the
    # conversion, inputs and dips. In each hold a plate sits at -0.03 V
    # until sampled rises, at its 'before' level until the first trial, at
    # 0.3 V during the conversion and at its 'after' level until the clock
    # rises. The record ends 5 ns into the track phase after the last case.
    periods = len(cases) + 1
    time = numpy.arange(round((periods * PERIOD + 5e-9) / STEP) + 1) * STEP
    period = numpy.floor(time / PERIOD + 1e-9).astype(int)
    within = time - period * PERIOD
    settings = [{}] + list(cases) + [{}]

    def per_period(key, default):
        return numpy.array([setting.get(key, default) for setting in settings])[period]

    columns = {"time": time, "vdd": numpy.full_like(time, SUPPLY)}
    columns["clock"] = SUPPLY * (ramp(within, RISE) - ramp(within, FALL))
    delay = numpy.array([sampled_delay] * (periods + 1))[period]
    columns["sampled"] = SUPPLY * numpy.maximum(ramp(within, FALL + delay), 1 - ramp(within, RISE + 1e-9))
    columns["trial"] = numpy.clip((within - TRIAL) / EDGE, 0, 1) - numpy.clip((within - CONVERSION_END) / EDGE, 0, 1)

    # Inputs change in track, after sampled falls
    for side, default in (("p", 0.4), ("n", 0.8)):
        value = per_period(f"in_{side}", default)
        previous = numpy.array([setting.get(f"in_{side}", default) for setting in [{}] + settings[:-1]])[period]
        share = numpy.clip((within - SOURCE_CHANGE) / 1e-9, 0, 1)
        columns[f"source_{side}"] = previous + (value - previous) * share

    # Plates in each phase, grounded again 0.5 ns after the clock rises
    hold = numpy.floor((time - FALL) / PERIOD).astype(int)
    since_fall = time - FALL - hold * PERIOD
    for side in "pn":
        before = numpy.array([setting.get(f"before_{side}", 0.5) for setting in settings])[numpy.maximum(hold, 0)]
        after = numpy.array([setting.get(f"after_{side}", 0.5) for setting in settings])[numpy.maximum(hold, 0)]
        plate = numpy.where(since_fall < delay, -0.03, before)
        plate = numpy.where(since_fall >= TRIAL - FALL + STEP / 2, 0.3, plate)
        plate = numpy.where(since_fall >= CONVERSION_END - FALL + 2e-9, after, plate)
        plate = numpy.where((since_fall >= PERIOD / 2 + 0.5e-9) | (hold < 0), 0.0, plate)
        columns[f"plate_{side}"] = plate
        columns[f"replica_{side}"] = plate.copy()
    for number, setting in enumerate(settings):
        for plate, after_fall, height in setting.get("dips", ()):
            columns[plate] = columns[plate] + triangle(time, number * PERIOD + FALL + after_fall, height)

    # Decisions settle during the conversion and hold to the next one
    for names, key in ((["sign", *BITS], "code"), (["replica_sign", *REPLICA_BITS], "replica")):
        held = numpy.array([levels(setting.get(key, setting.get("code", 0))) for setting in settings], dtype=float)
        for number, setting in enumerate(settings):
            for name, level in setting.get(f"{key}_levels", {}).items():
                held[number, names.index(name)] = level
        for index, name in enumerate(names):
            now = held[period, index]
            earlier = held[numpy.maximum(period - 1, 0), index]
            columns[name] = numpy.where(within >= TRIAL + 2e-9, now, earlier)

    # Bit lines at VDD, with kicks
    for name in LINES:
        columns[name] = numpy.full_like(time, SUPPLY)
    for number, setting in enumerate(settings):
        for line, after_fall, height in setting.get("kicks", ()):
            columns[line] = columns[line] + triangle(time, number * PERIOD + FALL + after_fall, height)

    for name, function in (changes or {}).items():
        columns[name] = function(time, columns[name])
    names = [name for name in NAMES if name not in drop]
    write_table(folder / "conversion.txt", names, zip(*(columns[name] for name in names)))


def case_lines(result):
    return [line for line in result.stderr.splitlines() if re.search(r"case \d+:", line)]


# Codes
@pytest.mark.parametrize("code", [0, -1, 85, -171, 170, 255, -256])
def test_code_read(tmp_path, code):
    record(tmp_path, [{"code": code}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert f"code {code} (replica {code})" in case_lines(result)[0]
    assert figures["code_error_lsb"] == 0


@pytest.mark.parametrize("codes", [(85, 83, 2), (-86, -84, 2), (-1, 0, 1), (128, 64, 64)])
def test_code_error(tmp_path, codes):
    sampler, replica, error = codes
    record(tmp_path, [{"code": sampler, "replica": replica}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert f"error {sampler - replica} LSB" in case_lines(result)[0]
    assert figures["code_error_lsb"] == error


@pytest.mark.parametrize("order", [1, -1])
def test_code_error_worst_case(tmp_path, order):
    cases = [{"code": 40, "replica": 42}, {"code": 17, "replica": 14}, {"code": -5, "replica": -5}][::order]
    record(tmp_path, cases)
    result, figures = run_script(tmp_path, 3)
    assert result.returncode == 0, result.stderr
    assert figures["code_error_lsb"] == 3


def test_warm_up_skipped(tmp_path):
    # The warm-up conversion holds an undecided level, which must not count
    record(tmp_path, [{"code": 3}])
    path = tmp_path / "conversion.txt"
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    column = names.index("decision4")
    for row in rows:
        if float(row[0]) < PERIOD:
            row[column] = "5.0e-01"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert figures["code_error_lsb"] == 0


# Held difference
def test_held_change(tmp_path):
    record(tmp_path, [{"before_p": 0.6, "before_n": 0.5, "after_p": 0.6015, "after_n": 0.5}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    line = case_lines(result)[0]
    assert "held 100.000 mV before, 101.500 mV after, change 1.500 mV" in line
    assert figures["held_change_mv"] == pytest.approx(1.5, abs=1e-3)


def test_held_change_negative(tmp_path):
    record(tmp_path, [{"before_p": 0.5, "before_n": 0.6, "after_p": 0.5, "after_n": 0.6008}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert "change -0.800 mV" in case_lines(result)[0]
    assert figures["held_change_mv"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_held_change_worst_case(tmp_path, order):
    cases = [
        {"before_p": 0.6, "before_n": 0.5, "after_p": 0.6012, "after_n": 0.5},
        {"before_p": 0.6, "before_n": 0.5, "after_p": 0.5979, "after_n": 0.5},
        {"before_p": 0.6, "before_n": 0.5, "after_p": 0.6, "after_n": 0.5},
    ][::order]
    record(tmp_path, cases)
    result, figures = run_script(tmp_path, 3)
    assert result.returncode == 0, result.stderr
    assert figures["held_change_mv"] == pytest.approx(2.1, abs=1e-3)


def test_before_reading_ahead_of_the_trial(tmp_path):
    # The plates leave their held level one point after the trial begins
    record(tmp_path, [{"before_p": 0.7, "before_n": 0.2, "after_p": 0.7, "after_n": 0.2}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert "held 500.000 mV before, 500.000 mV after, change 0.000 mV" in case_lines(result)[0]


# Plate range
def test_plate_range(tmp_path):
    dips = [("plate_n", 19.9e-9, -0.35), ("plate_p", 29.9e-9, 0.6)]
    record(tmp_path, [{"dips": dips}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert figures["plate_min_v"] == pytest.approx(-0.05, abs=1e-4)
    assert figures["plate_max_v"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_plate_range_worst_case(tmp_path, order):
    cases = [{"dips": [("plate_p", 19.9e-9, -0.4)]}, {"dips": [("plate_n", 24.9e-9, -0.32), ("plate_n", 34.9e-9, 0.75)]}][::order]
    record(tmp_path, cases)
    result, figures = run_script(tmp_path, 2)
    assert result.returncode == 0, result.stderr
    assert figures["plate_min_v"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["plate_max_v"] == pytest.approx(1.05, abs=1e-4)


def test_plate_outside_the_conversion(tmp_path):
    # Dips before the first trial and in the next track phase are not counted
    dips = [("plate_p", 9.9e-9, -0.6), ("plate_n", 51.9e-9, -0.3)]
    record(tmp_path, [{"dips": dips, "before_p": 0.5, "after_p": 0.5, "before_n": 0.5, "after_n": 0.5}])
    result, figures = run_script(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert figures["plate_min_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["plate_max_v"] == pytest.approx(0.5, abs=1e-4)


# Bit-line kick
def test_kick_reported(tmp_path):
    kicks = [("dac_n3", 19.9e-9, 0.045), ("dac_p6", 29.9e-9, 0.03)]
    record(tmp_path, [{}, {"kicks": kicks}])
    result, _ = run_script(tmp_path, 2)
    assert result.returncode == 0, result.stderr
    assert "largest bit-line kick 45.0 mV above VDD on dac_n3 at 270.000 ns" in result.stderr


# Record of the deck
def test_typical_record(tmp_path):
    shutil.copy(CASES / "typical_case.txt", tmp_path / "conversion.txt")
    result, figures = run_measure(SCRIPT, tmp_path, "--cases", "1", "--start", "0")
    assert result.returncode == 0, result.stderr
    line = case_lines(result)[0]
    assert "code -171 (replica -171)" in line

    # The held difference is the 0.8 V input less the top-plate share, about 3 %
    held = float(re.search(r"held (\S+) mV before", line).group(1))
    assert held == pytest.approx(0.97 * 800, rel=0.01)
    assert figures["held_change_mv"] < 0.01


def test_deck_writes_every_column():
    harness = (ROOT / "benches" / "conversion_harness.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(harness) if line.strip().startswith("wrdata conversion.txt"))
    words = harness[start].split()[2:]
    for line in harness[start + 1:]:
        if not line.strip().startswith("+"):
            break
        words += line.strip()[1:].split()
    assert sorted(words) == sorted(NAMES[1:])


# Faults
def test_missing_case(tmp_path):
    record(tmp_path, [{}, {}])
    assert_fails(*run_script(tmp_path, 3))


def test_extra_case(tmp_path):
    record(tmp_path, [{}, {}])
    assert_fails(*run_script(tmp_path, 1))


def test_record_cut_short(tmp_path):
    record(tmp_path, [{}, {}])
    path = tmp_path / "conversion.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: round(2.8 * PERIOD / STEP)]) + "\n")
    assert_fails(*run_script(tmp_path, 2))


def test_missing_file(tmp_path):
    assert_fails(*run_script(tmp_path, 1))


def test_missing_column(tmp_path):
    record(tmp_path, [{}], drop=["replica3"])
    result, figures = run_script(tmp_path, 1)
    assert_fails(result, figures)
    assert "replica3" in result.stderr


def test_garbled_record(tmp_path):
    record(tmp_path, [{}])
    path = tmp_path / "conversion.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_script(tmp_path, 1))


def test_undecided_level(tmp_path):
    record(tmp_path, [{"code": 12, "code_levels": {"decision2": 0.5}}])
    result, figures = run_script(tmp_path, 1)
    assert_fails(result, figures)
    assert "decision2" in result.stderr


def test_sampled_late(tmp_path):
    record(tmp_path, [{}], sampled_delay=15e-9)
    result, figures = run_script(tmp_path, 1)
    assert_fails(result, figures)
    assert "first trial" in result.stderr


def test_sampled_drops_during_conversion(tmp_path):
    def drop(time, sampled):
        return numpy.where((time > PERIOD + FALL + 25e-9) & (time < PERIOD + FALL + 26e-9), 0.0, sampled)

    record(tmp_path, [{}], changes={"sampled": drop})
    assert_fails(*run_script(tmp_path, 1))


def test_input_moves_while_sampled(tmp_path):
    def step(time, source):
        return source + 0.01 * (time > PERIOD + FALL + 30e-9)

    record(tmp_path, [{}], changes={"source_n": step})
    result, figures = run_script(tmp_path, 1)
    assert_fails(result, figures)
    assert "source_n" in result.stderr


def test_line_not_back_at_vdd(tmp_path):
    def low(time, line):
        return numpy.where(time > PERIOD + CONVERSION_END, line - 0.05, line)

    record(tmp_path, [{}], changes={"dac_p0": low})
    result, figures = run_script(tmp_path, 1)
    assert_fails(result, figures)
    assert "dac_p0" in result.stderr


def test_time_not_increasing(tmp_path):
    def repeat(time, values):
        values = values.copy()
        values[300] = values[299]
        return values

    record(tmp_path, [{}], changes={"time": repeat})
    assert_fails(*run_script(tmp_path, 1))
