# Data table reader

import argparse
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
