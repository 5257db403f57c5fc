# Model test helpers

import subprocess
import sys

import numpy

from measure_run import ROOT, run_measure, write_table

FIT_SCRIPT = ROOT / "scripts" / "model_fit.py"
SUPPLY = 1.2
LEVELS = numpy.linspace(0, SUPPLY, 12)
CURRENT = 20e-6
CONSTANTS = {"source_ohm": 95.0, "plate_ohm": 130.0, "dac_ff": 1010.0, "bottom_ff": 26.0, "top_ff": 20.0,
             "core_ff": 81.0}


def curve(coefficients):
    return lambda volts: sum(value * (volts - SUPPLY / 2) ** order for order, value in enumerate(coefficients))


def bench_outputs(folder, switch_p=(150.0, 50.0, 10.0), switch_n=(160.0, -40.0, 6.0), constants=CONSTANTS,
                  pedestal_mv=0.25, droop_start=0.776, droop_stop=0.7759, sampled_after_ns=6.9):
    # Constants deck
    (folder / "constants").mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in constants.items()]
    (folder / "constants" / "run.log").write_text("\n".join(lines) + "\n")

    # Resistance table as the deck writes it, side N at VDD less side P
    (folder / "resistance").mkdir(parents=True, exist_ok=True)
    ohms_p, ohms_n = curve(switch_p), curve(switch_n)
    rows = []
    for row, level in enumerate(LEVELS):
        other = SUPPLY - level
        rows.append((row, SUPPLY, level, level - ohms_p(level) * CURRENT, other, other - ohms_n(other) * CURRENT,
                     CURRENT))
    write_table(folder / "resistance" / "resistance.txt",
                ["row", "vdd", "vin_p", "vdac_p", "vin_n", "vdac_n", "current"], rows)

    # Pedestal and droop logs
    (folder / "pedestal").mkdir(parents=True, exist_ok=True)
    (folder / "pedestal" / "run.log").write_text(f"Circuit: pedestal\npedestal_mv = {pedestal_mv}\n")
    (folder / "droop").mkdir(parents=True, exist_ok=True)
    (folder / "droop" / "run.log").write_text(
        f"sampled_at          =  3.968844e-07\nstart               =  {droop_start:e}\n"
        f"stop                =  {droop_stop:e}\ndroop_mv = {abs(droop_start - droop_stop) * 1000:.4f}\n"
        f"sampled_after_ns = {sampled_after_ns}\n"
    )


def fit(folder, *options):
    return run_measure(FIT_SCRIPT, folder, "--corner", "tt", *options)


def parameters(folder):
    values = {}
    for line in (folder / "amethyst_parameters.svh").read_text().splitlines():
        if line.startswith("localparam real "):
            name, _, value = line[len("localparam real "):].rstrip(";").partition(" = ")
            values[name] = float(value)
    return values


def compile_model(folder, parameter_folder, sources, program="model.vvp", overrides=()):
    command = ["iverilog", "-g2012", "-I", str(parameter_folder), "-o", str(folder / program)]
    command += [f"-P{override}" for override in overrides]
    command += [str(source) for source in sources]
    print(f"compiling {' '.join(str(source.name) for source in sources)}", file=sys.stderr)
    return subprocess.run(command, capture_output=True, text=True, cwd=folder)


def run_program(folder, program="model.vvp", plusargs=()):
    print(f"running {program} {' '.join(plusargs)}", file=sys.stderr)
    return subprocess.run(["vvp", "-n", str(folder / program), *plusargs], capture_output=True, text=True,
                          cwd=folder, stdin=subprocess.DEVNULL)
