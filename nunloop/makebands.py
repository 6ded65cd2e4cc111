"""`make bands`: the band table drawn from a population of simulated parts.

The population, all from design/crossed.toml: the three sign-off corners (their processes and
passives), the four corners with the passives crossed against the transistors, and seeded mismatch
samples at tt and at both ends' worst edges. A part is counted at 25 C and 1.80 V and runs at every
tabled temperature and supply, so the slow end's worst edge (ss, R and C high, -40 C, 1.62 V) is a
point of the ss_cold part and the fast end's (ff, R and C low, -40 C, 1.98 V) a point of the ff_hot
part: their samples are ss_cold's and ff_hot's. Each part is one call of the part bench, which counts
it once (its f_test) and runs it free at every code at -40, 20, 30 and 85 C at 1.62 and 1.98 V, all
with the sample's one mismatch draw. The thresholds follow the rule in nunloop/bands.py, the outer ones
from what the end codes reach. It writes design/bands.csv and design/population.csv and prints each
code's window, the thresholds, every part's worst error with the code the new table gives it, and
each end's reach as an inequality: the nominal part's free-running error at its worst edge plus
3 sigma of f_test over that end's samples, against 10 %.
"""

import argparse
import glob
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib

from . import bands

CONFIG = os.path.join("design", "crossed.toml")
LOCKED = os.path.join("signoff", "nunloop.limits.toml")
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSED_CORNERS = ("tt_rchi", "tt_rclo", "ss_rclo", "ff_rchi")
CORNERS = SIGNOFF_CORNERS + CROSSED_CORNERS
SAMPLED = ("tt", "ss_cold", "ff_hot")
SAMPLES = 10
OUT = os.path.join("build", "bands")
TABLE = os.path.join("design", "bands.csv")
POPULATION = os.path.join("design", "population.csv")
GENERATOR = "`make bands` (nunloop/makebands.py)"
POPULATION_FIELDS = ["part", "f_test_ghz", "temp_c", "vdd", "code", "f_ghz"]

# Each end: its name, its nominal part, its worst edge's temperature and supply, and its reference.
ENDS = (("slow", "ss_cold", -40.0, 1.62, 1.03), ("fast", "ff_hot", -40.0, 1.98, 0.97))

# (folder under OUT, corners, mismatch samples at each)
INVOCATIONS = [("parts", CORNERS, 0), ("samples", SAMPLED, SAMPLES)]


def check_corners():
    """The population's copies of the sign-off corners must equal the locked ones."""
    with open(LOCKED, "rb") as handle:
        locked = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    ours = {c["name"]: c for c in config["corner"]}
    for name in SIGNOFF_CORNERS:
        if ours.get(name) != locked.get(name):
            raise SystemExit(f"{CONFIG}: corner {name} is {ours.get(name)}, the locked one is "
                             f"{locked.get(name)}")
    for name in CROSSED_CORNERS:
        if name not in ours:
            raise SystemExit(f"{CONFIG}: no corner {name}")
    return config["library"]["cells"]


def simulate(jobs):
    for folder, corners, samples in INVOCATIONS:
        cmd = ["signoff", "sim", CONFIG, "part", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", os.path.join(OUT, folder)]
        print(" ".join(cmd), flush=True)
        subprocess.run(cmd, check=True)


RUN_NAME = re.compile(r"^(?P<corner>.+?)(_temp_[-0-9.]+)?(_vdd_[0-9.]+)?(_sample_(?P<sample>\d+))?$")


def part_name(run):
    """The part a run folder belongs to: its corner, and its sample where it has one."""
    match = RUN_NAME.match(run)
    if match is None or match["corner"] not in CORNERS:
        raise SystemExit(f"run folder {run} names no corner of the population")
    return match["corner"] + (f"_sample_{match['sample']}" if match["sample"] else "")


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


def logs(folder, bench):
    return sorted(glob.glob(os.path.join(folder, "*", "spec", bench, "*", "command.log")))


def expected_parts():
    return set(CORNERS) | {f"{corner}_sample_{n}" for corner in SAMPLED for n in range(1, SAMPLES + 1)}


def read_parts(folder):
    """Every part's f_test and free-running points from the part runs under folder.
    Returns (parts, ngspice CPU seconds)."""
    found, cpu = {}, 0.0
    keys = [(temp, vdd, code) for temp in bands.TEMPS_C for vdd in bands.SUPPLIES_V for code in bands.CODES]
    for log in logs(folder, "part"):
        name = part_name(os.path.basename(os.path.dirname(log)))
        figures = read_figures(log)
        if name in found:
            raise SystemExit(f"{log}: a second run of part {name}")
        missing = [key for key in ["f_test_ghz", "cpu_s"] + [bands.point_name(*k) for k in keys]
                   if key not in figures]
        if missing:
            raise SystemExit(f"{log}: no figure {', '.join(missing)}")
        found[name] = {"name": name, "f_test": figures["f_test_ghz"],
                       "free": [(temp, vdd, code, figures[bands.point_name(temp, vdd, code)])
                                for temp, vdd, code in keys]}
        cpu += figures["cpu_s"]
    expected = expected_parts()
    if set(found) != expected:
        raise SystemExit(f"{folder}: parts {sorted(found)}, expected {sorted(expected)}")
    return [found[name] for name in sorted(expected, key=part_order)], cpu


def part_order(name):
    corner, _, sample = name.partition("_sample_")
    return (CORNERS.index(corner), int(sample or 0))


def netlists(folder, cells):
    """'cell (view), ...' of the netlists every run drew from, e.g. 'bias_gen (schematic)'."""
    views = {}
    for path in glob.glob(os.path.join(folder, "*", "netlists", "*.spice")):
        cell, _, view = os.path.basename(path)[:-len(".spice")].partition(".")
        view = view or "extracted"      # a drawn cell's netlist is its extraction, with no suffix
        if cell in cells:
            views.setdefault(cell, set()).add(view)
    if set(views) != set(cells) or any(len(v) != 1 for v in views.values()):
        raise SystemExit(f"{folder}: netlists {views}, expected one view of each of {cells}")
    return ", ".join(f"{cell} ({views[cell].pop()})" for cell in cells)


def write_population(path, parts, first_line):
    with open(path, "w") as handle:
        handle.write(f"# {first_line}\n")
        handle.write(",".join(POPULATION_FIELDS) + "\n")
        for part in parts:
            for temp, vdd, code, f in sorted(part["free"]):
                handle.write(f"{part['name']},{part['f_test']:.5f},{temp:g},{vdd:g},{code},{f:.5f}\n")


def report(table, windows, parts):
    print("\nEach code's window: f / f_test over the range's temperatures and both supplies")
    for name in bands.RANGES:
        for code in bands.CODES:
            lo, hi = windows[name][code]
            print(f"  {name:4s} code {code}: {lo:.4f} to {hi:.4f} ({(hi / lo - 1) * 100:.1f} % peak to peak)")
    print("\nThresholds (GHz of f_test; error of a part at the threshold, by the windows); the outer ones are"
          "\nthe end codes' reach, where code 3 or code 0 still holds every tabled point within 10 %")
    for name in bands.RANGES:
        for fref in bands.REFERENCES_GHZ:
            rows = table[(name, fref)]
            cells = [f"code {code} {low:.4f}-{high:.4f}" for code, low, high in rows]
            at = []
            for code in bands.CODES[:-1]:
                lo, hi_next = windows[name][code][0], windows[name][code + 1][1]
                at.append(f"{(hi_next - lo) / (hi_next + lo) * 100:.1f}")
            print(f"  {name:4s} {fref:.2f}: {'; '.join(cells)}; at t01 t12 t23: {', '.join(at)} %")
    print("\nEvery part's worst error, with the code the table gives it (code:error %; out: no code)")
    heads = [f"{name} {fref:.2f}" for name in bands.RANGES for fref in bands.REFERENCES_GHZ]
    print(f"  {'part':16s} {'f_test':>7s} {'worst':>6s}  " + "  ".join(f"{h:>9s}" for h in heads))
    overall, outside = (0.0, ""), []
    for part in parts:
        errors = bands.part_errors(table, part)
        coded = [err for code, err in errors.values() if code is not None]
        if len(coded) < len(errors):
            outside.append(part["name"])
        worst = max(coded) if coded else math.nan
        if coded:
            overall = max(overall, (worst, part["name"]))
        cells = ["out" if code is None else f"{code}:{err:5.2f}" for code, err in errors.values()]
        print(f"  {part['name']:16s} {part['f_test']:7.4f} {worst:6.2f}  "
              + "  ".join(f"{c:>9s}" for c in cells))
    print(f"\nworst error over the coded points of the population: {overall[0]:.2f} % ({overall[1]})")
    print(f"parts outside the table somewhere (failed parts): {len(outside)} of {len(parts)}"
          + (f": {', '.join(outside)}" if outside else ""))
    return overall, outside


def end_reach(table, windows, parts, end):
    """One end's reach: (nominal error %, 3 sigma of f_test %, their sum); the error is nan where
    the nominal part has no code."""
    name, nominal, temp, vdd, fref = end
    by_name = {part["name"]: part for part in parts}
    part = by_name[nominal]
    samples = [p["f_test"] for p in parts if p["name"].startswith(nominal + "_sample_")]
    if len(samples) < 2:
        raise SystemExit(f"the {name} end has {len(samples)} mismatch samples of {nominal}: need two or more")
    three_sigma = 3.0 * statistics.stdev(samples) / statistics.mean(samples) * 100.0
    range_name = bands.power_up_range(temp)
    try:
        code = bands.lookup(table, range_name, fref * 1e9, part["f_test"] * 1e9)
    except bands.BandTableError:
        code = None
    error = math.nan
    if code is not None:
        points = {(t, v, c): f for t, v, c, f in part["free"]}
        error = abs(points[(temp, vdd, code)] - fref) / fref * 100.0
    low, high = bands.reach(windows[range_name], fref)
    served = [f for f in samples if low <= f <= high]
    total = error + three_sigma
    verdict = "met" if total <= bands.LIMIT_PCT else "not met"
    print(f"  {name} end, {nominal} at {temp:g} C, {vdd:g} V, {fref:.2f} GHz, "
          + (f"code {code}" if code is not None else "no code")
          + f": {error:.2f} % + 3 sigma {three_sigma:.2f} % = {total:.2f} % against {bands.LIMIT_PCT:g} %: {verdict}")
    print(f"    the end codes reach f_test {low:.4f} to {high:.4f} GHz ({range_name} range); the {len(samples)} "
          f"samples lie at {min(samples):.4f} to {max(samples):.4f} GHz, {len(samples) - len(served)} outside")
    return error, three_sigma, total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read the last runs, simulate nothing")
    args = parser.parse_args(argv[1:])
    cells = check_corners()
    start = time.monotonic()
    if not args.reuse:
        simulate(args.jobs)
    wall = time.monotonic() - start
    parts, cpu = read_parts(OUT)
    drawn = netlists(OUT, cells)
    table, windows = bands.build_table(parts)
    line = f"generated by {GENERATOR} from the netlists {drawn}; do not edit by hand"
    bands.write_table(TABLE, table, line)
    write_population(POPULATION, parts, line.replace("generated by", "population of the band table, generated by"))
    report(table, windows, parts)
    print("\nEach end's reach: the nominal part's free-running error at its worst edge plus 3 sigma of f_test")
    for end in ENDS:
        end_reach(table, windows, parts, end)
    print(f"{len(parts)} parts; ngspice {cpu / 60:.1f} CPU min"
          + ("" if args.reuse else f", {wall / 60:.1f} min wall on {args.jobs} jobs"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
