"""Plot of a lock run: control voltage and phase error against time."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import lockmeas, waves  # noqa: E402


def find_wave(folder):
    found = sorted(glob.glob(os.path.join(folder, "**", "lock.txt"), recursive=True))
    if not found:
        raise waves.WaveError(f"no lock.txt under {folder}: run the lock bench first")
    return found[0]


def plot(wave, png, fref=1.00e9, vdd=1.8):
    time, vec = waves.read_wrdata(wave, ["vref", "clk", "isup", "vsup", "vctl"])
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
    fig.suptitle("nunloop lock at tt, 1.00 GHz (extracted ring; made by make demo, nunloop/plot.py)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m nunloop.plot RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    plot(find_wave(argv[1]), argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
