#!/usr/bin/env python3
# Behavioural model parameters

import math
import re

import numpy

import table

PARAMETER_FILE = "amethyst_parameters.svh"
RESISTANCE_ORDER = 4
MIN_RESISTANCE_ROWS = 8
MAX_FIT_ERROR = 0.01
DROOP_HOLD_NS = 100.0
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def read_printed(path, names):
    if not path.is_file():
        raise table.TableError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})(?:\s|$)", text, flags=re.MULTILINE)
        if not found:
            raise table.TableError(f"{path}: no value printed for {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise table.TableError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def fit_side(levels, ohms, middle):
    # Fit R(v) as a polynomial about mid-supply
    if len(levels) < MIN_RESISTANCE_ROWS:
        raise table.MeasureError(f"{len(levels)} resistance rows, at least {MIN_RESISTANCE_ROWS} needed")
    if numpy.any(ohms <= 0):
        raise table.MeasureError("resistance not positive, current of the wrong sign")
    coefficients = numpy.polynomial.polynomial.polyfit(levels - middle, ohms, RESISTANCE_ORDER)

    # Reject a table that no smooth curve follows
    error = numpy.polynomial.polynomial.polyval(levels - middle, coefficients) - ohms
    worst = numpy.max(numpy.abs(error) / ohms)
    if worst > MAX_FIT_ERROR:
        raise table.MeasureError(f"resistance fit misses a row by {100 * worst:.2f} %, more than {100 * MAX_FIT_ERROR:g} %")
    return coefficients, worst


def resistance(folder):
    path = folder / "resistance" / "resistance.txt"
    columns = table.read_table(path, ["vdd", "vin_p", "vdac_p", "vin_n", "vdac_n", "current"])
    current = columns["current"]
    if numpy.any(current == 0):
        raise table.MeasureError(f"{path}: zero test current")
    supply = float(numpy.mean(columns["vdd"]))
    middle = supply / 2

    # Each side against its own input level
    sides = {}
    for side in "pn":
        levels = columns[f"vin_{side}"]
        ohms = (levels - columns[f"vdac_{side}"]) / current
        coefficients, worst = fit_side(levels, ohms, middle)
        table.log(f"side {side}: R({middle:.3f} V) = {coefficients[0]:.3f} ohm, "
                  f"slope {coefficients[1]:.3f} ohm/V, curvature {coefficients[2]:.3f} ohm/V2, "
                  f"worst row {100 * worst:.3f} % off")
        sides[side] = coefficients
    every = numpy.concatenate([columns["vin_p"], columns["vin_n"]])
    return supply, middle, float(every.min()), float(every.max()), sides


def measure(folder, arguments):
    # Source, plate switch and DAC loads
    constants = read_printed(folder / "constants" / "run.log",
                             ["source_ohm", "plate_ohm", "dac_ff", "bottom_ff", "top_ff", "core_ff"])
    for name, value in constants.items():
        if value <= 0:
            raise table.MeasureError(f"{name} = {value:g} is not positive")
    table.log(f"source {constants['source_ohm']:.3f} ohm, plate switch {constants['plate_ohm']:.3f} ohm, "
              f"DAC {constants['dac_ff']:.2f} fF")

    supply, middle, low, high, sides = resistance(folder)

    # Pedestal, referred to the input
    # The bench reads the top plates once the bit lines are back at VDD, where
    # the held differential has the opposite sign of the input's.
    plate_pedestal_mv = read_printed(folder / "pedestal" / "run.log", ["pedestal_mv"])["pedestal_mv"]
    pedestal_v = -plate_pedestal_mv / 1000

    # Droop as a share of the held differential per ns
    droop = read_printed(folder / "droop" / "run.log", ["start", "stop", "droop_mv", "sampled_after_ns"])
    if abs(droop["start"]) < 0.1:
        raise table.MeasureError(f"droop bench held {droop['start']:g} V, not the full-range differential")
    droop_per_ns = (droop["start"] - droop["stop"]) / droop["start"] / DROOP_HOLD_NS
    if droop["sampled_after_ns"] <= 0:
        raise table.MeasureError(f"sampled rose {droop['sampled_after_ns']:g} ns after the sampling instant")
    table.log(f"pedestal {1000 * pedestal_v:.4f} mV, droop {1e6 * droop_per_ns:.4f} ppm/ns, "
              f"sampled after {droop['sampled_after_ns']:.3f} ns")

    # Write the include for the model
    values = [
        ("SUPPLY_V", supply),
        ("SOURCE_OHM", constants["source_ohm"]),
        ("PLATE_OHM", constants["plate_ohm"]),
        ("DAC_F", constants["dac_ff"] * 1e-15),
        ("BOTTOM_F", (constants["bottom_ff"] + constants["core_ff"]) * 1e-15),
        ("TOP_F", constants["top_ff"] * 1e-15),
        ("RESISTANCE_MIDDLE_V", middle),
        ("RESISTANCE_LOW_V", low),
        ("RESISTANCE_HIGH_V", high),
    ]
    for side in "pn":
        values += [(f"RESISTANCE_{side.upper()}{order}", value) for order, value in enumerate(sides[side])]
    values += [
        ("PEDESTAL_V", pedestal_v),
        ("DROOP_PER_NS", droop_per_ns),
        ("SAMPLED_DELAY_NS", droop["sampled_after_ns"]),
    ]
    corner = arguments.corner or "unnamed"
    lines = [f"// Generated by scripts/model_fit.py from the parameter benches at the {corner} corner"]
    lines += [f"localparam real {name} = {value:.12e};" for name, value in values]
    path = folder / PARAMETER_FILE
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise table.MeasureError(f"cannot write {path} ({error})") from None
    table.log(f"parameters written to {path}")

    return [
        ("source_ohm", constants["source_ohm"], 3),
        ("plate_ohm", constants["plate_ohm"], 3),
        ("dac_ff", constants["dac_ff"], 2),
        ("bit_line_ff", constants["bottom_ff"] + constants["core_ff"], 2),
        ("switch_p_ohm", sides["p"][0], 3),
        ("switch_p_slope_ohm_per_v", sides["p"][1], 3),
        ("switch_p_curvature_ohm_per_v2", sides["p"][2], 3),
        ("switch_n_ohm", sides["n"][0], 3),
        ("switch_n_slope_ohm_per_v", sides["n"][1], 3),
        ("switch_n_curvature_ohm_per_v2", sides["n"][2], 3),
        ("pedestal_mv", round(1000 * pedestal_v, 4) + 0.0, 4),
        ("droop_ppm_per_ns", 1e6 * droop_per_ns, 4),
        ("sampled_delay_ns", droop["sampled_after_ns"], 3),
    ]


if __name__ == "__main__":
    parser = table.command("Fit the behavioural model's parameters from the parameter benches")
    parser.add_argument("--corner", help="corner named in the parameter file")
    table.run(parser, measure)
