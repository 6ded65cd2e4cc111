"""`make bands`: free-running frequency of every code at each process, temperature end and supply
(schematic, reference parked), and the band table chosen from it.

The process corners come from signoff/nunloop.toml: tt, ss (ss_cold's passives) and ff (ff_hot's
passives), each swept over the temperatures and supplies below.
"""

import argparse
import csv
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
    found = glob.glob(os.path.join(folder, "**", "values.csv"), recursive=True)
    if len(found) != 1:
        raise SystemExit(f"expected one values.csv under {folder}, found {len(found)}")
    process_of = {corner: process for process, corner in CORNERS.items()}
    points = []
    with open(found[0], newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("bench") != "free_run":
                continue
            name = row["figure"]
            if not (name.startswith("f") and name.endswith("_ghz")):
                continue
            code = int(name[1:-4])
            value = float(row["value"]) if row["value"] not in ("", "nan") else math.nan
            points.append((process_of[row["corner"]], float(row["temp"]), float(row["vdd"]),
                           code, value))
    expected = len(CORNERS) * len(TEMPS_C) * len(SUPPLIES_V) * len(bands.CODES)
    if len(points) != expected:
        raise SystemExit(f"{found[0]}: {len(points)} free-running points, expected {expected}")
    return points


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
