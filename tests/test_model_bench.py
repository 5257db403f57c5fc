# Model command bench tests

import os
import subprocess
import sys

from measure_run import ROOT

SCRIPT = ROOT / "scripts" / "model_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def fake_ngspice(folder, body):
    tools = folder / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return tools


def run_bench(folder, tools, *options):
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt",
                       PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    environment.pop("SIGNOFF_DIR", None)
    print(f"running model_bench.py in {folder}", file=sys.stderr)
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# Deck assembly
def test_deck_includes(tmp_path):
    path = model_bench.write_deck("benches/pedestal.spice", tmp_path, "/corner/header.spice", "/corner/cells.spice")
    lines = path.read_text().splitlines()
    assert lines[0] == (ROOT / "benches" / "pedestal.spice").read_text().splitlines()[0]
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert f".include {ROOT / 'benches' / 'harness.spice'}" in lines
    assert f".include {ROOT / 'cells' / 'amethyst_sampler.spice'}" in lines
    assert not any(line.startswith(".include benches") or line.startswith(".include cells") for line in lines)


# Failed simulations
def test_ngspice_exit_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "echo 'Circuit: failing'; exit 1")
    result = run_bench(tmp_path, tools)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "exited with 1" in result.stderr


def test_ngspice_error_line_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "echo 'Error: no such model sg13_lv_nmos'; exit 0")
    result = run_bench(tmp_path, tools, "--parameters-only")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "no such model" in result.stderr


def test_silent_ngspice_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "exit 0")
    result = run_bench(tmp_path, tools, "--parameters-only")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
