#!/usr/bin/env python3
# Track resistance curves

import sys
from pathlib import Path

import resistance
import table

COLUMNS = ["corner", "vdd", "input_v", "side_p_ohm", "side_n_ohm"]


def corner_rows(corner, path):
    columns, ohms = resistance.read_sweep(path)

    # Side N's input runs downwards, so its levels are matched by input voltage
    order_n = columns["vin_n"].argsort()
    levels_n = columns["vin_n"][order_n]
    ohms_n = ohms["n"][order_n]
    rows = []
    for index, vin in enumerate(columns["vin_p"]):
        match = int(abs(levels_n - vin).argmin())
        if abs(levels_n[match] - vin) > 1e-3:
            raise table.MeasureError(f"{path}: side N has no level at {vin:.4f} V")
        rows.append({
            "corner": corner,
            "vdd": round(float(columns["vdd"][index]), 4),
            "input_v": round(float(vin), 4),
            "side_p_ohm": round(float(ohms["p"][index]), 2),
            "side_n_ohm": round(float(ohms_n[match]), 2),
        })
    return rows


def write_table(path, rows):
    comments = [
        "Track resistance of each side against its input, from the resistance bench on the extracted core,",
        "written by make resistance-curve (scripts/resistance_curve.py) from the model-parameters run",
    ]
    table.write_csv(path, comments, COLUMNS, rows)


def plot(path, rows):
    def point(row):
        return float(row["input_v"]), max(float(row["side_p_ohm"]), float(row["side_n_ohm"]))

    def decorate(axes):
        axes.axhline(300, color="grey", linestyle="--", linewidth=1)
        axes.set_xlabel("input (V)")
        axes.set_ylabel("track resistance (ohm)")
        axes.set_title("Track resistance, larger side, extracted core")

    table.corner_plot(path, rows, point, decorate, lambda corner, chosen: f"{corner}, {float(chosen[0]['vdd']):.2f} V")


def main():
    arguments = table.curve_command("Track resistance against input at every corner").parse_args()

    try:
        if not arguments.plot_only:
            if not arguments.parameters:
                raise table.MeasureError("--parameters is needed to read the sweeps")

            # Read each corner's sweep
            rows = []
            for corner in arguments.corners.split(","):
                rows += corner_rows(corner, arguments.parameters / corner / "resistance" / "resistance.txt")
            write_table(arguments.table, rows)
        if arguments.plot:
            plot(arguments.plot, table.read_csv(arguments.table, COLUMNS))
    except (table.MeasureError, OSError) as error:
        table.log(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
