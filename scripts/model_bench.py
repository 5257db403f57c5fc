#!/usr/bin/env python3
# Model against transistors

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import model_fit
import sfdr
import table

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_DECKS = [
    ("constants", "benches/model_constants.spice"),
    ("resistance", "benches/resistance.spice"),
    ("pedestal", "benches/pedestal.spice"),
    ("droop", "benches/droop.spice"),
]
SFDR_DECK = ("sfdr", "benches/sfdr.spice")
MODEL_SOURCES = ["model/amethyst_sampler.sv", "model/record_tb.sv"]
SAMPLES = 64
TONE_BIN = 31
SWING_VPPD = 1.6
FAILED_RUN = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise table.MeasureError(f"{name} is not set, run this through signoff")
    return value


def write_deck(deck, folder, header, netlist):
    lines = (ROOT / deck).read_text().splitlines()
    if not lines:
        raise table.MeasureError(f"{deck}: empty deck")

    # Keep the title, then the corner and the cells
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{ROOT / match.group(2)}{match.group(3)}"
        body.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join(body) + "\n")
    return path


def simulate(name, deck, folder, header, netlist):
    run_folder = folder / name
    path = write_deck(deck, run_folder, header, netlist)
    table.log(f"simulating {deck} in {run_folder}")
    with open(run_folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (run_folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise table.MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {run_folder / 'run.log'}")
    failed = [line for line in text.splitlines() if FAILED_RUN.search(line)]
    if failed:
        raise table.MeasureError(f"{deck}: {failed[0].strip()}")
    return run_folder


def spectrum(folder):
    arguments = argparse.Namespace(samples=SAMPLES, bin=TONE_BIN, plot=None)
    return dict((name, value) for name, value, _ in sfdr.measure(folder, arguments))


def run_model(folder, parameters):
    model_folder = folder / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    program = model_folder / "record.vvp"

    # Compile with this corner's parameters
    compile_command = ["iverilog", "-g2012", "-I", str(parameters), "-o", str(program)]
    compile_command += [str(ROOT / source) for source in MODEL_SOURCES]
    table.log("compiling the model")
    result = subprocess.run(compile_command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or result.stderr.strip():
        raise table.MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")

    # Run the same record as the transistors
    table.log("running the model record")
    run_command = ["vvp", "-n", str(program), f"+samples={SAMPLES}", f"+bin={TONE_BIN}",
                   f"+vppd={SWING_VPPD}", f"+record={model_folder / 'sfdr_samples.txt'}"]
    with open(model_folder / "run.log", "w") as log:
        result = subprocess.run(run_command, cwd=model_folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = (model_folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or FAILED_RUN.search(text) or "record written" not in text:
        raise table.MeasureError(f"model run failed, see {model_folder / 'run.log'}")
    return model_folder


def measure(folder, arguments):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Parameter benches and the fit
    for name, deck in PARAMETER_DECKS:
        simulate(name, deck, folder, header, netlist)
    fit_arguments = argparse.Namespace(corner=corner)
    figures = model_fit.measure(folder, fit_arguments)
    if arguments.parameters_only:
        return figures

    # Transistors, then the model, on the same record
    name, deck = SFDR_DECK
    transistors = spectrum(simulate(name, deck, folder, header, netlist))
    model = spectrum(run_model(folder, folder))
    error_db = abs(model["sfdr_db"] - transistors["sfdr_db"])
    table.log(f"SFDR {model['sfdr_db']:.2f} dB from the model, {transistors['sfdr_db']:.2f} dB from the transistors")
    return [
        ("sfdr_error_db", error_db, 2),
        ("sfdr_db", model["sfdr_db"], 2),
        ("transistor_sfdr_db", transistors["sfdr_db"], 2),
        ("spur_bin", model["spur_bin"], 0),
        ("transistor_spur_bin", transistors["spur_bin"], 0),
        ("spur_phase_deg", model["spur_phase_deg"], 2),
        ("transistor_spur_phase_deg", transistors["spur_phase_deg"], 2),
    ] + figures


if __name__ == "__main__":
    parser = table.command("Behavioural model fitted at this corner, compared with the transistors' SFDR")
    parser.add_argument("--parameters-only", action="store_true", help="run the parameter benches and the fit only")
    table.run(parser, measure)
