"""`make bands`: the band table drawn from a population of simulated parts.

The population: the three sign-off corners (their processes and passives), the four corners with the
passives crossed against the transistors, and seeded mismatch samples at tt, all from
design/crossed.toml. Each part is counted at the production count's point (the f_free bench) and run
free at every code at -40, 20, 30 and 85 C at 1.62 and 1.98 V (the free_run bench); a sample keeps
its draw across the two, since the header's seed is the sample's. The thresholds follow the rule in
nunloop/bands.py. It writes design/bands.csv and design/population.csv and prints each code's
window, the thresholds, and every part's worst error with the code the new table gives it.
"""

import argparse
import glob
import os
import re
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
SAMPLES = 10
TEMPS_C = (-40, 20, 30, 85)
SUPPLIES_V = (1.62, 1.98)
OUT = os.path.join("build", "bands")
TABLE = os.path.join("design", "bands.csv")
POPULATION = os.path.join("design", "population.csv")
GENERATOR = "`make bands` (nunloop/makebands.py)"
POPULATION_FIELDS = ["part", "f_test_ghz", "temp_c", "vdd", "code", "f_ghz"]

# (folder under OUT, bench, corners, mismatch samples, conditions swept)
INVOCATIONS = [
    ("count", "f_free", CORNERS, 0, False),
    ("count_mc", "f_free", ("tt",), SAMPLES, False),
    ("free", "free_run", CORNERS, 0, True),
    ("free_mc", "free_run", ("tt",), SAMPLES, True),
]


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
    for folder, bench, corners, samples, swept in INVOCATIONS:
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", os.path.join(OUT, folder)]
        if swept:
            cmd += ["--at", "temp=" + ",".join(str(t) for t in TEMPS_C),
                    "--at", "vdd=" + ",".join(str(v) for v in SUPPLIES_V)]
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


def read_parts(folder):
    """Every part's f_test and free-running points from the runs under folder.
    Returns (parts, ngspice CPU seconds)."""
    f_tests, free, cpu = {}, {}, 0.0
    for log in logs(folder, "f_free"):
        name = part_name(os.path.basename(os.path.dirname(log)))
        figures = read_figures(log)
        if "f_ghz" not in figures or name in f_tests:
            raise SystemExit(f"{log}: no f_ghz, or a second count of part {name}")
        f_tests[name] = figures["f_ghz"]
        cpu += figures.get("cpu_s", 0.0)
    for log in logs(folder, "free_run"):
        name = part_name(os.path.basename(os.path.dirname(log)))
        figures = read_figures(log)
        keys = ["temp_c", "vdd_v"] + [f"f{code}_ghz" for code in bands.CODES]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise SystemExit(f"{log}: no figure {', '.join(missing)}")
        for code in bands.CODES:
            free.setdefault(name, []).append(
                (figures["temp_c"], figures["vdd_v"], code, figures[f"f{code}_ghz"]))
        cpu += figures.get("cpu_s", 0.0)
    expected = set(CORNERS) | {f"tt_sample_{n}" for n in range(1, SAMPLES + 1)}
    if set(f_tests) != expected or set(free) != expected:
        raise SystemExit(f"{folder}: counted parts {sorted(f_tests)}, free-running parts "
                         f"{sorted(free)}, expected {sorted(expected)}")
    conditions = sorted((float(t), float(v)) for t in TEMPS_C for v in SUPPLIES_V)
    parts = []
    for name in sorted(expected, key=part_order):
        seen = sorted({(temp, vdd) for temp, vdd, _code, _f in free[name]})
        if seen != conditions or len(free[name]) != len(conditions) * len(bands.CODES):
            raise SystemExit(f"{folder}: part {name} ran at {seen}, expected {conditions} once each")
        parts.append({"name": name, "f_test": f_tests[name], "free": free[name]})
    return parts, cpu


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
    print("\nThresholds (GHz of f_test; error of a part at the threshold, by the windows)")
    for name in bands.RANGES:
        for fref in bands.REFERENCES_GHZ:
            rows = table[(name, fref)]
            cells = [f"code {code} {low:.4f}-{high:.4f}" for code, low, high in rows]
            at = []
            for code in bands.CODES[:-1]:
                lo, hi_next = windows[name][code][0], windows[name][code + 1][1]
                at.append(f"{(hi_next - lo) / (hi_next + lo) * 100:.1f}")
            print(f"  {name:4s} {fref:.2f}: {'; '.join(cells)}; at t01 t12 t23: {', '.join(at)} %")
    print("\nEvery part's worst error, with the code the table gives it (code:error %)")
    heads = [f"{name} {fref:.2f}" for name in bands.RANGES for fref in bands.REFERENCES_GHZ]
    print(f"  {'part':16s} {'f_test':>7s} {'worst':>6s}  " + "  ".join(f"{h:>9s}" for h in heads))
    overall = (0.0, "")
    for part in parts:
        errors = bands.part_errors(table, part)
        worst = max(err for _code, err in errors.values())
        overall = max(overall, (worst, part["name"]))
        cells = [f"{code}:{err:5.2f}" for code, err in errors.values()]
        print(f"  {part['name']:16s} {part['f_test']:7.4f} {worst:6.2f}  "
              + "  ".join(f"{c:>9s}" for c in cells))
    print(f"\nworst error over the population: {overall[0]:.2f} % ({overall[1]})")
    return overall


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
    print(f"{len(parts)} parts; ngspice {cpu / 60:.1f} CPU min"
          + ("" if args.reuse else f", {wall / 60:.1f} min wall on {args.jobs} jobs"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
