"""Plot of a lock run: control voltage and phase error against time; and the run-folder helpers that
the edge plot shares.

    python -m nunloop.plot RUN_NAME FOLDER OUT.png    (the lock at tt, 1.00 GHz, found under FOLDER)
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import deck, lockmeas, waves  # noqa: E402


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise waves.WaveError(f"cannot read {path}: {err}") from err


def header_of(folder):
    """Corner, supply, reference (None if the header sets none) and whether the run is a mismatch
    sample, from a run folder's header.spice."""
    path = os.path.join(folder, "header.spice")
    text = read_text(path)
    first = text.splitlines()[0].split() if text.strip() else []
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    if len(first) < 2 or first[0] != "*" or not vdd:
        raise waves.WaveError(f"{path}: no corner line or no .param vdd")
    fref = re.search(r"^\.param fref=(\S+)", text, re.MULTILINE)
    sample = re.search(r"^\.param MC_MM_SWITCH=(\S+)", text, re.MULTILINE)
    return {"corner": first[1], "vdd": float(vdd.group(1)),
            "fref": float(fref.group(1)) if fref else None,
            "sample": bool(sample) and float(sample.group(1)) != 0}


# the IP's blocks, each drawn and extracted or a schematic in a run
BLOCKS = ("bias_gen", "pd_gilbert", "loop_filter", "vi_conv", "csa_ring", "csa_buf")


def views(folder):
    """Which blocks the run simulated from an extracted layout, from the cells.spice signoff wrote."""
    text = read_text(os.path.join(folder, "cells.spice"))
    extracted = re.findall(r"^\* (\S+), extracted", text, re.MULTILINE)
    if set(extracted) >= set(BLOCKS):
        return "every block extracted"
    if extracted == ["csa_ring"]:
        return "extracted ring, every other block schematic"
    if not extracted:
        return "every block schematic"
    return "extracted " + ", ".join(extracted) + ", the rest schematic"


def find_run(folder, wave, corner="tt", fref=None):
    """The nominal (not a mismatch sample) run folder under `folder` that holds `wave` at `corner` (and
    at `fref`, where given), as signoff lays them out (spec/BENCH/RUN), outside any planted fault's copy;
    the first by name where several equal runs are there."""
    found = []
    for path in sorted(glob.glob(os.path.join(folder, "**", wave), recursive=True)):
        run = os.path.dirname(path)
        parts = os.path.relpath(run, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec" or any(p.startswith("fault") for p in parts):
            continue
        head = header_of(run)
        if head["corner"] != corner or head["sample"]:
            continue
        if fref is not None and (head["fref"] is None or abs(head["fref"] - fref) > 1e-6 * fref):
            continue
        found.append(run)
    if not found:
        at = "" if fref is None else f" at {fref / 1e9:.2f} GHz"
        raise waves.WaveError(f"no {wave} of corner {corner}{at} under {folder}: run its bench first")
    return found[0]


def plot(run_name, folder, png, fref=1.00e9):
    head = header_of(folder)
    vdd = head["vdd"]
    time, vec = waves.read_wrdata(os.path.join(folder, "lock.txt"), deck.SAVED)
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    times, errors = lockmeas.phase_errors(ref, clk, 1.0 / fref)
    t_lock, final = lockmeas.lock_time(times, errors)
    folded = lockmeas.unwrap_about(errors, final)

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time * 1e9, vec["vctl"] * 1e3, lw=0.6)
    top.set_ylabel("VCP - VCN (mV)")
    top.grid(alpha=0.3)
    bottom.plot(times * 1e9, folded, ".", ms=2)
    bottom.axhspan(final - 5, final + 5, color="green", alpha=0.15, label="final +- 5 deg")
    if t_lock == t_lock:
        bottom.axvline(t_lock * 1e9, color="red", lw=0.8, label=f"lock {t_lock * 1e9:.0f} ns")
    bottom.set_ylim(final - 180, final + 180)
    bottom.set_ylabel("CLK after REF (deg)")
    bottom.set_xlabel("time from supply ramp start (ns)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    fig.suptitle(f"nunloop lock at {head['corner']}, {fref / 1e9:.2f} GHz, run {run_name}\n"
                 f"({views(folder)}; nunloop/plot.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def draw(tool, draw_run, run_name, root, png, wave, corner="tt", fref=None):
    """Find the run under `root` and draw it with draw_run(run_name, folder, png); 0, or 1 with the
    reason on stderr."""
    try:
        folder = find_run(root, wave, corner, fref)
        draw_run(run_name, folder, png)
    except waves.WaveError as err:
        print(f"{tool}: {err}", file=sys.stderr)
        return 1
    print(f"{tool}: {png} from {folder}")
    return 0


def main(argv):
    if len(argv) != 4:
        print("usage: python -m nunloop.plot RUN_NAME FOLDER OUT.png", file=sys.stderr)
        return 2
    return draw("plot", plot, argv[1], argv[2], argv[3], "lock.txt", "tt", 1.00e9)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
