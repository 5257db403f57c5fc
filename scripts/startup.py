#!/usr/bin/env python3
# Start-up track phases

import numpy

import table

CONDUCTING_FRACTION = 0.8


def crossing(time, level, i):
    return time[i - 1] + (time[i] - time[i - 1]) * level[i - 1] / (level[i - 1] - level[i])


def track_phases(time, level):
    above = level > 0
    rising = list(numpy.flatnonzero(~above[:-1] & above[1:]) + 1)
    falling = numpy.flatnonzero(above[:-1] & ~above[1:]) + 1
    phases = []
    for first in rising:
        later = falling[falling > first]
        if len(later) == 0:
            table.log(f"track phase from {crossing(time, level, first) * 1e6:.4f} us runs past the record")
            break
        phases.append((first, int(later[0])))
    return phases


def measure(folder, arguments):
    path = folder / "startup.txt"
    columns = table.read_table(path, ["time", "vdd", "track", "gate_p", "in_p", "gate_n", "in_n"], min_rows=2)
    time, vdd = columns["time"], columns["vdd"]
    table.log(f"read {len(time)} time points from {path}")

    # Supply in range
    ready = numpy.flatnonzero(vdd >= arguments.vmin)
    if len(ready) == 0:
        raise table.MeasureError(f"vdd never reaches {arguments.vmin:g} V")
    t_ok = time[ready[0]]
    table.log(f"vdd reaches {arguments.vmin:g} V at {t_ok * 1e6:.4f} us")

    # Full track phases after t_ok
    level = columns["track"] - vdd / 2
    phases = [(first, last) for first, last in track_phases(time, level) if crossing(time, level, first) >= t_ok]
    if not phases:
        raise table.MeasureError(f"no full track phase begins after {t_ok * 1e6:.4f} us")

    # First phase that conducts on both sides
    for late, (first, last) in enumerate(phases):
        start = crossing(time, level, first)
        conducts = [
            numpy.max(columns[f"gate_{side}"][first:last] - columns[f"in_{side}"][first:last]
                      - CONDUCTING_FRACTION * vdd[first:last]) >= 0
            for side in "pn"
        ]
        table.log(f"track phase at {start * 1e6:.4f} us, side p {'on' if conducts[0] else 'off'}, "
                  f"side n {'on' if conducts[1] else 'off'}")
        if all(conducts):
            return [("late_tracks", late, 0), ("first_conducting_us", start * 1e6, 4)]
    raise table.MeasureError(f"none of {len(phases)} track phases after t_ok conducts, start-up undecided")


if __name__ == "__main__":
    parser = table.command("Track phases on a supply ramp before the switch conducts")
    parser.add_argument("--vmin", type=float, default=1.08, help="supply level that starts the count")
    table.run(parser, measure)
