"""The supply edge, seen: from one supply_step run, the phase of CLK and of the ring node P1 against REF,
ICTL and the IP's supply against time around the 50 mV step.

    python -m nunloop.edgeplot RUN_NAME FOLDER OUT.png [CORNER]   (the step run of CORNER, tt if not
                                                                   given, found under FOLDER)
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import disturb, lockmeas, waves  # noqa: E402
from .plot import draw, header_of, views  # noqa: E402

FROM_NS = 200.0
TO_NS = 320.0


def edge_curves(time, vec, fref, vdd):
    """The plotted curves: CLK's and P1's phase against REF (degrees, relative to each one's mean in the
    quiet window before the edge) at each reference edge, and ICTL (A) with its mean over each
    reference cycle."""
    t_disturb, quiet = disturb.DISTURB_NS * 1e-9, disturb.QUIET_NS * 1e-9
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk_times, clk_errors = lockmeas.phase_errors(ref, waves.crossings(time, vec["clk"], vdd / 2, "rise"),
                                                  1.0 / fref)
    clk, _before, _after = disturb.relative_phase(clk_times, clk_errors, t_disturb, quiet)
    p1_times, p1 = disturb.node_phase(time, vec["p1"], ref, 1.0 / fref, t_disturb, quiet)
    current = disturb.ictl(vec)
    starts, means = disturb.cycle_means(time, current, ref)
    return {"clk": (clk_times, clk), "p1": (p1_times, p1), "ictl": current, "ictl_cycles": (starts, means)}


def plot(run_name, folder, png):
    head = header_of(folder)
    fref = disturb.FREF_HZ
    time, vec = waves.read_wrdata(os.path.join(folder, "step.txt"), disturb.edge_names())
    curves = edge_curves(time, vec, fref, head["vdd"])
    ns = time * 1e9
    shown = (ns >= FROM_NS) & (ns <= TO_NS)

    fig, (phase, current, supply) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4), dpi=100)
    for name, label, style in (("clk", "CLK", "o-"), ("p1", "P1 (ring node)", "s-")):
        t, deg = curves[name]
        keep = (t * 1e9 >= FROM_NS) & (t * 1e9 <= TO_NS)
        phase.plot(t[keep] * 1e9, deg[keep], style, ms=2, lw=0.6, label=label)
    phase.axhspan(-10, 10, color="green", alpha=0.12, label="+-10 deg (supply_step limit)")
    phase.set_ylabel("after REF, from\nquiet mean (deg)")
    phase.legend(fontsize=7, loc="lower right")

    current.plot(ns[shown], curves["ictl"][shown] * 1e6, color="0.75", lw=0.4, label="ICTL")
    starts, means = curves["ictl_cycles"]
    keep = (starts * 1e9 >= FROM_NS) & (starts * 1e9 <= TO_NS)
    current.step(starts[keep] * 1e9, means[keep] * 1e6, where="post", color="C2", lw=1.0,
                 label="ICTL, mean over each REF cycle")
    current.set_ylabel("ICTL (uA)")
    current.legend(fontsize=7, loc="lower right")

    supply.plot(ns[shown], vec["vdd_ip"][shown], color="C3", lw=0.8, label="VDD at the IP's pin")
    supply.set_ylabel("supply (V)")
    supply.set_xlabel("time from supply ramp start (ns)")
    supply.legend(fontsize=7, loc="lower right")
    for ax in (phase, current, supply):
        ax.axvline(disturb.DISTURB_NS, color="red", lw=0.6)
        ax.grid(alpha=0.3)
    supply.set_xlim(FROM_NS, TO_NS)
    fig.suptitle(f"nunloop: 50 mV supply step with a 1 ns edge at {disturb.DISTURB_NS:g} ns, locked at "
                 f"{fref / 1e9:.2f} GHz\ncorner {head['corner']}, run {run_name} ({views(folder)}; "
                 f"nunloop/edgeplot.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python -m nunloop.edgeplot RUN_NAME FOLDER OUT.png [CORNER]", file=sys.stderr)
        return 2
    return draw("edgeplot", plot, argv[1], argv[2], argv[3], "step.txt", argv[4] if len(argv) == 5 else "tt")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
