#!/usr/bin/env python3
# Cut a conversion record to one case

import argparse

import numpy

EDGE_ROWS = 2
STRIDE = 60
READ_BEFORE_RISE = 1e-9


def crossing_rows(values, level):
    above = values > level
    return numpy.flatnonzero(above[:-1] != above[1:])


def cut(source, target, start, stop):
    with open(source) as handle:
        header = handle.readline()
    names = header.split()
    rows = numpy.loadtxt(source, skiprows=1)
    time = rows[:, 0]
    inside = numpy.flatnonzero((time >= start) & (time <= stop))
    first, last = inside[0], inside[-1]
    part = rows[first:last + 1]
    half = part[:, names.index("vdd")] / 2

    # Keep every edge of the clock, sampled and the first trial
    keep = set(range(0, len(part), STRIDE)) | {len(part) - 1}
    edges = []
    for name, level in (("clock", half), ("sampled", half), ("trial", 1e-3)):
        edges.extend(crossing_rows(part[:, names.index(name)] - level, 0))

    # Keep the reading before the clock rises
    clock = part[:, names.index("clock")] - half
    rises = [row for row in crossing_rows(clock, 0) if clock[row] < 0]
    for row in rises:
        edges.append(int(numpy.searchsorted(part[:, 0], part[row, 0] - READ_BEFORE_RISE)))

    for row in edges:
        keep.update(range(max(0, row - EDGE_ROWS), min(len(part), row + EDGE_ROWS + 1)))
    with open(target, "w") as handle:
        handle.write(header)
        for row in sorted(keep):
            handle.write("".join(f" {value:<17.10e}" for value in part[row]).rstrip() + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Cut a conversion record to one case")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--start", type=float, default=149e-9)
    parser.add_argument("--stop", type=float, default=203e-9)
    arguments = parser.parse_args()
    cut(arguments.source, arguments.target, arguments.start, arguments.stop)
    print(f"cut_record: wrote {arguments.target}")
