"""The ripple sweep's table, from the supply_ripple run folders of one `signoff sim` (make ripple-sweep):
corner, ripple frequency, peak phase deviation of CLK, and each corner's worst frequency.

    python -m nunloop.ripple FOLDER CORNERS MHZ     (e.g. build/ripple-sweep tt,ss_cold,ff_hot 10,20,50)

Every corner must have a run at every frequency, each with a ripple_deg line; a run that printed nan
(the loop lost lock or missed a cycle) is printed as such, ranks as its corner's worst, and makes the
command exit 1 after the table.
"""

import glob
import math
import os
import sys

from . import waves
from .plot import header_of, read_text


class SweepError(ValueError):
    pass


def read_sweep(folder):
    """{(corner, MHz): deg} from every supply_ripple run folder under `folder`."""
    runs = {}
    for log in sorted(glob.glob(os.path.join(folder, "**", "supply_ripple", "*", "command.log"),
                                recursive=True)):
        run = os.path.dirname(log)
        corner = header_of(run)["corner"]
        got = read_run(run)
        key = (corner, got["ripple_mhz"])
        if key in runs:
            raise SweepError(f"two runs at {corner}, {key[1]:g} MHz under {folder}")
        runs[key] = got["ripple_deg"]
    return runs


def read_run(run):
    """ripple_mhz and ripple_deg of one run; ripple_deg may be nan, ripple_mhz must be a number."""
    path = os.path.join(run, "command.log")
    lines = read_text(path).splitlines()
    got = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if sep and name in ("ripple_mhz", "ripple_deg"):
            if value.strip() == "nan":
                got[name] = math.nan
            elif waves.is_number(value):
                got[name] = float(value)
            else:
                raise SweepError(f"{path}: unreadable line {line!r}")
    if "ripple_deg" not in got or not math.isfinite(got.get("ripple_mhz", math.nan)):
        raise SweepError(f"{path}: no ripple_mhz and ripple_deg lines (did the bench finish?)")
    return got


def worst(points):
    """(MHz, deg) of the largest deviation among [(MHz, deg)]; a nan ranks above every number."""
    if not points:
        raise SweepError("no points")
    return max(points, key=lambda p: (math.isnan(p[1]), p[1] if not math.isnan(p[1]) else 0.0))


def table(runs, corners, mhz):
    """The table's lines, and the runs that gave no figure. Every (corner, MHz) must be there."""
    missing = [f"{c} {f:g} MHz" for c in corners for f in mhz if (c, f) not in runs]
    if missing:
        raise SweepError("no run at " + ", ".join(missing))
    lines = ["| corner | ripple (MHz) | peak deviation (deg) |", "|---|---|---|"]
    lost = []
    for c in corners:
        for f in mhz:
            deg = runs[(c, f)]
            lines.append(f"| {c} | {f:g} | {'nan (no figure)' if math.isnan(deg) else f'{deg:.2f}'} |")
            if math.isnan(deg):
                lost.append(f"{c} {f:g} MHz")
    lines += ["", "| corner | worst ripple (MHz) | its deviation (deg) |", "|---|---|---|"]
    for c in corners:
        f, deg = worst([(f, runs[(c, f)]) for f in mhz])
        lines.append(f"| {c} | {f:g} | {'nan (no figure)' if math.isnan(deg) else f'{deg:.2f}'} |")
    return lines, lost


def main(argv):
    if len(argv) != 4:
        print("usage: python -m nunloop.ripple FOLDER CORNERS MHZ", file=sys.stderr)
        return 2
    try:
        corners = [c for c in argv[2].split(",") if c]
        mhz = [float(f) for f in argv[3].split(",") if f]
        if not corners or not mhz:
            raise SweepError("no corners or no frequencies named")
        lines, lost = table(read_sweep(argv[1]), corners, mhz)
    except (SweepError, waves.WaveError, ValueError) as err:
        print(f"ripple: {err}", file=sys.stderr)
        return 1
    print(f"50 mV supply ripple while locked at 1.00 GHz, peak phase deviation of CLK (runs in {argv[1]})")
    print("\n".join(lines))
    if lost:
        print("ripple: no figure at " + ", ".join(lost), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
