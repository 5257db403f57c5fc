# Table reader tests

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import table  # noqa: E402


def write(path, text):
    print(f"writing {path.name}", file=sys.stderr)
    path.write_text(text)
    return path


# Well-formed tables
def test_ngspice_table():
    columns = table.read_table(CASES / "ngspice_table.txt", ["time", "vdd", "xdut.gate"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["xdut.gate"]) == [0.0, 1.5, 2.1]
    assert list(columns["vdd#branch"]) == [-1e-6, -2e-6, -3e-6]


def test_first_of_repeated_names(tmp_path):
    path = write(tmp_path / "repeat.txt", "a b a\n1 2 3\n4 5 6\n")
    assert list(table.read_table(path)["a"]) == [1.0, 4.0]


def test_names_lower_case(tmp_path):
    path = write(tmp_path / "upper.txt", "Time V(OUT)\n0 1\n")
    assert set(table.read_table(path, ["time", "v(out)"])) == {"time", "v(out)"}


def test_blank_lines_ignored(tmp_path):
    path = write(tmp_path / "blank.txt", "\nx y\n\n1 2\n3 4\n\n")
    assert numpy.array_equal(table.read_table(path, ["y"], min_rows=2)["y"], [2.0, 4.0])


# Faults
def test_garbled_case():
    with pytest.raises(table.TableError, match=":4: "):
        table.read_table(CASES / "garbled_table.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("1.0 2.0\n3.0 4.0\n", "column names"),
        ("x y\n1 2\n3\n", "row length 1, header length 2"),
        ("x y\n1 2\n3 4 5\n", "row length 3"),
        ("x y\n1 two\n", "not a row of numbers"),
        ("x y\n1 nan\n", "NaN"),
        ("x y\n1 inf\n", "NaN or infinite"),
        ("x y\n", "0 rows"),
    ],
)
def test_faulty_text(tmp_path, text, message):
    path = write(tmp_path / "faulty.txt", text)
    with pytest.raises(table.TableError, match=message):
        table.read_table(path)


def test_missing_file(tmp_path):
    with pytest.raises(table.TableError, match="no such file"):
        table.read_table(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write(tmp_path / "columns.txt", "x y\n1 2\n")
    with pytest.raises(table.TableError, match="missing column z"):
        table.read_table(path, ["x", "z"])


def test_too_few_rows(tmp_path):
    path = write(tmp_path / "rows.txt", "x y\n1 2\n3 4\n")
    with pytest.raises(table.TableError, match="2 rows, at least 3"):
        table.read_table(path, min_rows=3)


# Figure lines
def test_figure_format():
    assert table.figure_line("sfdr_db", 67.3149, 2) == "sfdr_db = 67.31"
    assert table.figure_line("late_tracks", 2, 0) == "late_tracks = 2"
    with pytest.raises(table.MeasureError):
        table.figure_line("ratio", float("nan"), 4)


def test_no_run_folder(tmp_path):
    script = ROOT / "scripts" / "resistance.py"
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
