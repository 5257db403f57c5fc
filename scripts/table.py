# Data tables

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    pass


class TableError(MeasureError):
    pass


def log(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)


def read_table(path, required=(), min_rows=1):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None

    # Header line
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise TableError(f"{path}: empty file")
    names = [name.lower() for name in numbered[0][1]]
    if all(is_number(name) for name in names):
        raise TableError(f"{path}: first line holds numbers, not column names")

    # Rows of numbers
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: row length {len(fields)}, header length {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise TableError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    # Columns by name
    data = numpy.array(rows, dtype=float).reshape(len(rows), len(names))
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    missing = [name for name in required if name not in columns]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")
    return columns


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def command(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    return parser


def run(parser, measure):
    arguments = parser.parse_args()
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder, set SIGNOFF_DIR or pass --dir")
        figures = measure(Path(folder), arguments)
        lines = [figure_line(*figure) for figure in figures]
    except MeasureError as error:
        log(f"error: {error}")
        log("no figures written")
        sys.exit(1)

    # Print only once every figure is known
    for line in lines:
        print(line)


def figure_line(name, value, digits):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.{digits}f}"


def write_csv(path, comments, columns, rows):
    with open(path, "w", newline="") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    log(f"table written to {path}")


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(columns) - set(rows[0]):
        raise MeasureError(f"{path}: no rows or missing columns")
    return rows


def curve_command(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--parameters", type=Path, help="folder with one parameter folder per corner")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--table", type=Path, required=True, help="CSV to write")
    parser.add_argument("--plot", type=Path, help="PNG to draw from the table")
    parser.add_argument("--plot-only", action="store_true", help="draw the PNG from an existing table")
    return parser


def corner_plot(path, rows, point, decorate, label=lambda corner, chosen: corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # One curve per corner, in the table's order
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        chosen = [row for row in rows if row["corner"] == corner]
        x, y = zip(*(point(row) for row in chosen))
        axes.plot(x, y, marker="o", markersize=3, label=label(corner, chosen))
    decorate(axes)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    log(f"plot written to {path}")
