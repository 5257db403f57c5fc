#!/usr/bin/env python3
# Long model records

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sfdr
import table

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/amethyst_sampler.sv", "model/record_tb.sv"]
SAMPLES = 4096
SAMPLE_RATE = 10e6
FULL_SCALE_VPPD = 1.6
STEP_NS = 0.1
FREQUENCY_BINS = [41, 123, 205, 409, 819, 1229, 1639, 1983, 2007]
AMPLITUDE_BIN = 1983
AMPLITUDE_DB = [-40, -30, -20, -12, -6, -3, -1, 0]
LARGE_SWINGS_VPPD = [1.8, 2.0, 2.16]
COLUMNS = ["corner", "frequency_hz", "bin", "samples", "swing_vppd", "sfdr_db", "spur_bin"]


def supply(parameters):
    path = parameters / "amethyst_parameters.svh"
    if not path.is_file():
        raise table.MeasureError(f"{path}: no such file, run the parameter benches first")
    for line in path.read_text().splitlines():
        if line.startswith("localparam real SUPPLY_V = "):
            return float(line.split("=")[1].rstrip(";"))
    raise table.MeasureError(f"{path}: no SUPPLY_V")


def compile_record(parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "record.vvp"
    command = ["iverilog", "-g2012", f"-Precord_tb.STEP_NS={STEP_NS}", "-I", str(parameters), "-o", str(program)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or result.stderr.strip():
        raise table.MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    return program


def run_record(corner, program, folder, tone_bin, swing_vppd):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(program), f"+samples={SAMPLES}", f"+bin={tone_bin}", f"+vppd={swing_vppd}",
               f"+record={folder / 'sfdr_samples.txt'}"]
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or "record written" not in (folder / "run.log").read_text():
        raise table.MeasureError(f"model record failed, see {folder / 'run.log'}")

    # Spectrum of the record
    arguments = argparse.Namespace(samples=SAMPLES, bin=tone_bin, plot=None)
    figures = {name: value for name, value, _ in sfdr.measure(folder, arguments)}
    row = {
        "corner": corner,
        "frequency_hz": tone_bin * SAMPLE_RATE / SAMPLES,
        "bin": tone_bin,
        "samples": SAMPLES,
        "swing_vppd": swing_vppd,
        "sfdr_db": round(figures["sfdr_db"], 2),
        "spur_bin": int(figures["spur_bin"]),
    }
    table.log(f"{corner}: {row['frequency_hz'] / 1e6:.4f} MHz, {swing_vppd:.4f} Vppd, SFDR {row['sfdr_db']:.2f} dB")
    return row


def records(kind, corner, parameters):
    if kind == "frequency":
        return [(tone_bin, FULL_SCALE_VPPD) for tone_bin in FREQUENCY_BINS]
    swings = [round(FULL_SCALE_VPPD * 10 ** (level / 20), 6) for level in AMPLITUDE_DB] + LARGE_SWINGS_VPPD
    rails = round(2 * supply(parameters), 6)
    if rails > max(swings):
        swings.append(rails)
    return [(AMPLITUDE_BIN, swing) for swing in swings]


def write_table(path, kind, rows):
    comments = [
        f"SFDR of the behavioural model against input {kind}, {SAMPLES} coherent samples at 10 MS/s,",
        f"written by make model-{kind} (scripts/model_records.py) from the model fitted at each corner",
    ]
    table.write_csv(path, comments, COLUMNS, rows)


def read_rows(path):
    return table.read_csv(path, COLUMNS)


def plot(path, kind, rows):
    def point(row):
        if kind == "frequency":
            return float(row["frequency_hz"]) / 1e6, float(row["sfdr_db"])
        return 20 * math.log10(float(row["swing_vppd"]) / FULL_SCALE_VPPD), float(row["sfdr_db"])

    def decorate(axes):
        if kind == "frequency":
            axes.set_xscale("log")
            axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5])
            axes.set_xticklabels(["0.1", "0.2", "0.5", "1", "2", "5"])
            axes.set_xlabel("input frequency (MHz)")
            axes.set_title(f"Model SFDR, {FULL_SCALE_VPPD:g} Vppd, {SAMPLES} samples")
        else:
            axes.set_xlabel(f"input level (dB of {FULL_SCALE_VPPD:g} Vppd)")
            axes.set_title(f"Model SFDR at {AMPLITUDE_BIN * SAMPLE_RATE / SAMPLES / 1e6:.3f} MHz, {SAMPLES} samples")
        axes.set_ylabel("SFDR (dB)")

    table.corner_plot(path, rows, point, decorate)


def main():
    parser = table.curve_command("SFDR of the behavioural model over long records")
    parser.add_argument("kind", choices=["frequency", "amplitude"])
    parser.add_argument("--build", type=Path, default=Path("build/model_records"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        if not arguments.plot_only:
            if not arguments.parameters:
                raise table.MeasureError("--parameters is needed to run records")

            # Compile once per corner, then run the records two at a time
            jobs = []
            for corner in arguments.corners.split(","):
                parameters = arguments.parameters.resolve() / corner
                folder = arguments.build.resolve() / arguments.kind / corner
                table.log(f"{corner}: compiling the model with {parameters}")
                program = compile_record(parameters, folder)
                for tone_bin, swing in records(arguments.kind, corner, parameters):
                    jobs.append((corner, program, folder / f"bin{tone_bin}_{swing:.4f}vppd", tone_bin, swing))
            table.log(f"{len(jobs)} records of {SAMPLES} samples")
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                rows = list(pool.map(lambda job: run_record(*job), jobs))
            write_table(arguments.table, arguments.kind, rows)
        if arguments.plot:
            plot(arguments.plot, arguments.kind, read_rows(arguments.table))
    except (table.MeasureError, OSError) as error:
        table.log(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
