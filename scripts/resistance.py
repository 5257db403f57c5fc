#!/usr/bin/env python3
# Track resistance

import numpy

import table

SIGNAL_HALF_RANGE = 0.4
RANGE_TOLERANCE = 1e-9
MIN_RANGE_ROWS = 3


def read_sweep(path):
    columns = table.read_table(path, ["vdd", "vin_p", "vdac_p", "vin_n", "vdac_n", "current"])
    current = columns["current"]
    if numpy.any(current == 0):
        raise table.MeasureError(f"{path}: zero test current in row {int(numpy.argmax(current == 0)) + 1}")
    table.log(f"read {len(current)} input levels from {path}")

    # Resistance per side and row
    resistance = {}
    for side in "pn":
        ohms = (columns[f"vin_{side}"] - columns[f"vdac_{side}"]) / current
        if numpy.any(ohms <= 0):
            row = int(numpy.argmax(ohms <= 0)) + 1
            raise table.MeasureError(f"side {side}, row {row}: R = {ohms[row - 1]:.4g} ohm, current of the wrong sign")
        resistance[side] = ohms
    return columns, resistance


def measure(folder, arguments):
    columns, resistance = read_sweep(folder / "resistance.txt")
    ratios = []
    for side, ohms in resistance.items():
        vin = columns[f"vin_{side}"]

        # Ratio over the signal range
        inside = numpy.abs(vin - columns["vdd"] / 2) <= SIGNAL_HALF_RANGE + RANGE_TOLERANCE
        if numpy.count_nonzero(inside) < MIN_RANGE_ROWS:
            raise table.MeasureError(
                f"side {side}: {numpy.count_nonzero(inside)} rows within vdd/2 +- {SIGNAL_HALF_RANGE} V, "
                f"at least {MIN_RANGE_ROWS} needed"
            )
        ratio = ohms[inside].max() / ohms[inside].min()
        ratios.append(ratio)
        table.log(
            f"side {side}: {ohms.min():.2f} to {ohms.max():.2f} ohm, "
            f"ratio {ratio:.4f} over {numpy.count_nonzero(inside)} rows in range"
        )

    every = numpy.concatenate(list(resistance.values()))
    return [
        ("max_ohm", every.max(), 3),
        ("min_ohm", every.min(), 3),
        ("ratio", max(ratios), 4),
    ]


if __name__ == "__main__":
    table.run(table.command("Track resistance and its ratio over the signal range"), measure)
