"""`make bands`: free-running frequency of every code at each process, temperature end and supply
(schematic, reference parked), and the band table chosen from it.

The process corners come from signoff/nunloop.toml: tt, ss (ss_cold's passives) and ff (ff_hot's
passives), each swept over the temperatures and supplies below.
"""

import argparse
import glob
import math
import os
import subprocess
import sys

from . import bands

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
TEMPS_C = (-40, 20, 30, 85)
SUPPLIES_V = (1.62, 1.98)
OUT = os.path.join("build", "bands")
GENERATOR = "`make bands` (nunloop/makebands.py)"


def sweep(jobs):
    cmd = ["signoff", "sim", "signoff/nunloop.toml", "free_run",
           "--corner", ",".join(CORNERS.values()),
           "--at", "temp=" + ",".join(str(t) for t in TEMPS_C),
           "--at", "vdd=" + ",".join(str(v) for v in SUPPLIES_V),
           "-j", str(jobs), "--out", OUT]
    print(" ".join(cmd), flush=True)
    subprocess.run(cmd, check=True)


def read_points(folder):
    """Free-running points from each run's command.log under folder/spec/free_run/CORNER_..."""
    process_of = {corner: process for process, corner in CORNERS.items()}
    points = []
    runs = sorted(glob.glob(os.path.join(folder, "spec", "free_run", "*", "command.log")))
    for log in runs:
        run = os.path.basename(os.path.dirname(log))
        corner = next((c for c in process_of if run.startswith(c + "_")), None)
        if corner is None:
            raise SystemExit(f"{log}: run folder names no known corner")
        figures = read_figures(log)
        for key in ["temp_c", "vdd_v"] + [f"f{code}_ghz" for code in bands.CODES]:
            if key not in figures:
                raise SystemExit(f"{log}: no figure {key}")
        for code in bands.CODES:
            points.append((process_of[corner], figures["temp_c"], figures["vdd_v"], code,
                           figures[f"f{code}_ghz"]))
    expected = len(CORNERS) * len(TEMPS_C) * len(SUPPLIES_V) * len(bands.CODES)
    if len(points) != expected:
        raise SystemExit(f"{folder}: {len(points)} free-running points, expected {expected}")
    return points


def read_figures(log):
    figures = {}
    with open(log) as handle:
        for line in handle:
            name, sep, value = line.partition(" = ")
            if sep and name.strip().isidentifier():
                try:
                    figures[name.strip()] = float(value)
                except ValueError as err:
                    raise SystemExit(f"{log}: unreadable figure line {line.strip()!r}") from err
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--reuse", action="store_true", help="read the last sweep, run nothing")
    args = parser.parse_args(argv[1:])
    if not args.reuse:
        sweep(args.jobs)
    points = read_points(OUT)
    bands.write_free(os.path.join("design", "free_running.csv"), points, GENERATOR)
    for row in bands.write_table(os.path.join("design", "bands.csv"), points, GENERATOR):
        print(",".join(str(x) for x in row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
