# Long model record script tests

import subprocess
import sys

import pytest

from measure_run import ROOT

SCRIPT = ROOT / "scripts" / "model_records.py"
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402


def parameter_file(folder, supply):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "amethyst_parameters.svh").write_text(f"localparam real SUPPLY_V = {supply:.12e};\n")
    return folder


# Record lists
def test_frequencies_coherent():
    jobs = model_records.records("frequency", "tt", None)
    assert len(jobs) >= 8
    frequencies = [tone_bin * 10e6 / model_records.SAMPLES for tone_bin, _ in jobs]
    assert min(frequencies) == pytest.approx(100e3, rel=0.01)
    assert max(frequencies) == pytest.approx(4.9e6, rel=0.01)
    assert all(tone_bin % 2 == 1 for tone_bin, _ in jobs)


@pytest.mark.parametrize("supply, top", [(1.08, 2.16), (1.2, 2.4), (1.32, 2.64)])
def test_swings_reach_the_rails(tmp_path, supply, top):
    jobs = model_records.records("amplitude", "tt", parameter_file(tmp_path, supply))
    swings = [swing for _, swing in jobs]
    assert min(swings) == pytest.approx(0.016)
    assert 1.6 in swings and 2.16 in swings
    assert max(swings) == pytest.approx(top)


def test_missing_parameters(tmp_path):
    with pytest.raises(model_records.table.MeasureError):
        model_records.records("amplitude", "tt", tmp_path)


# Tables
def test_table_round_trip(tmp_path):
    rows = [{"corner": "tt", "frequency_hz": 1e5, "bin": 41, "samples": 4096, "swing_vppd": 1.6, "sfdr_db": 120.5,
             "spur_bin": 123}]
    path = tmp_path / "records.csv"
    model_records.write_table(path, "frequency", rows)
    assert path.read_text().startswith("# SFDR of the behavioural model")
    read = model_records.read_rows(path)
    assert read[0]["sfdr_db"] == "120.5"
    assert read[0]["corner"] == "tt"


def test_plot_from_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "frequency", "--table", str(tmp_path / "none.csv"),
                             "--plot", str(tmp_path / "none.png"), "--plot-only"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("corner,frequency\ntt,1e5\n")
    with pytest.raises(model_records.table.MeasureError):
        model_records.read_rows(path)
