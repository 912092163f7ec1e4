#!/usr/bin/env python3
import argparse
import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "ring_supply": "bias and fine DAC current",
    "injection_path": "injection path",
    "reference": "reference x N^2 (assumed)",
    "total": "locked total",
    "free_running": "free running",
}

STYLES = {
    "ring_thermal": "lw 1.5 lc rgb 'dark-violet'",
    "ring_flicker": "lw 1.5 lc rgb 'forest-green'",
    "ring_supply": "lw 1.5 lc rgb 'red'",
    "injection_path": "lw 1.5 lc rgb 'blue'",
    "reference": "lw 1.5 lc rgb 'dark-orange'",
    "total": "lw 5 lc rgb 'gray75'",
    "free_running": "dt 2 lw 1.5 lc rgb 'gray40'",
}


def fail(message):
    print(f"plot: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# "):
        fail(f"{path} has no run line or too few rows")
    rows = list(csv.reader(lines[1:]))
    names = rows[0]
    if names[0] != "offset_hz" or any(name not in LABELS for name in names[1:]):
        fail(f"{path} has unknown columns {names}")
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(names):
            fail(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            [float(value) for value in row]
        except ValueError:
            fail(f"{path} line {number} is not numeric")
    return lines[0][2:].replace(ROOT + os.sep, ""), names


def main():
    parser = argparse.ArgumentParser(description="Draws the noise budget's phase noise by source.")
    parser.add_argument("table", help="phase_noise.csv written by model/noise_budget.py")
    parser.add_argument("image")
    options = parser.parse_args()
    run, names = read_table(options.table)
    if shutil.which("gnuplot") is None:
        fail("gnuplot not found (Debian package gnuplot-nox)")
    image = os.path.abspath(options.image)
    if os.path.exists(image):
        os.remove(image)
    curves = []
    order = ["total", "free_running"] + [name for name in names[1:] if name not in ("total", "free_running")]
    for name in order:
        column = names.index(name) + 1
        style = STYLES[name]
        curves.append(f"'{os.path.abspath(options.table)}' using 1:{column} with lines {style} title '{LABELS[name]}'")
    script = "\n".join([
        "set terminal pngcairo size 640,440 font ',9' noenhanced",
        f"set output '{image}'",
        "set datafile separator ','",
        "set key autotitle columnhead",
        "set logscale x",
        "set xtics ('10k' 10000, '100k' 1e5, '1M' 1e6, '10M' 1e7, '50M' 5e7)",
        "set lmargin 10",
        "set xrange [9999:5.0001e7]",
        "set yrange [-180:-40]",
        "set grid",
        "set xlabel 'offset from the carrier (Hz)'",
        "set ylabel 'single-sideband phase noise (dBc/Hz)'",
        "set key top right box opaque",
        f"set title \"Phase noise by source, an estimate\\n{run}\"",
        "plot " + ", \\\n     ".join(curves),
    ])
    result = subprocess.run(["gnuplot"], input=script, text=True, capture_output=True)
    if result.returncode != 0 or not os.path.isfile(image) or os.path.getsize(image) == 0:
        fail(f"gnuplot failed: {result.stderr.strip()}")
    print(f"{options.image}: drawn from {options.table}, {run}")


if __name__ == "__main__":
    main()
