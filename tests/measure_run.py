# Shared test helpers

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, names, rows):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_measure(script, folder, *options):
    print(f"running {script.name} on {folder} {' '.join(options)}", file=sys.stderr)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(script), "--dir", str(folder), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def assert_fails(result, figures):
    assert result.returncode != 0
    assert figures == {}
    assert " = " not in result.stdout
    assert result.stderr.strip()
