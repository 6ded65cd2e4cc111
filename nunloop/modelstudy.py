"""Records too long for CI, from the loop and model benches' run folders (`make model-study`).

For each loop bench folder: the model's acquisition from a free-running frequency 10 % below and
above the reference at the code with the lowest K, from eight starting phases; the phase-noise
estimate from 100 kHz to 100 MHz; and, from a model bench folder at the same corner, the reference
spur that the control's ripple at twice the reference gives.
"""

import math
import os
import sys

import numpy as np

from . import blocks, deck, model, waves
from . import plotloop
from .plotloop import curves, figures, reference

START_PHASES_DEG = tuple(range(0, 360, 45))
OFFSETS = (-0.10, 0.10)
NOISE_OFFSETS_HZ = (1e5, 1e6, 1e7, 1e8)
STOP_S = 400e-9


def acquisition(det, vco, filt, f_free, offset):
    """Worst model lock time over the starting phases, from the ring's start at a reference
    `offset` away from f_free (the ring's frequency with the control at mid-range)."""
    fref = f_free / (1 + offset)
    worst = 0.0
    for start in START_PHASES_DEG:
        t_lock, _ = model.lock_time(det, vco, filt, fref, 0.0, math.radians(start), STOP_S)
        if not math.isfinite(t_lock):
            return math.nan, fref
        worst = max(worst, t_lock)
    return worst, fref


def offsets(folder):
    det, vcos, filt = curves(folder)
    ks = {}
    for code, (vco, _rows) in vcos.items():
        ks[code] = model.operating_point(det, vco, filt, float(vco(0.0)))["k"]
    code = min(ks, key=ks.get)
    vco = vcos[code][0]
    print(f"{folder}: lowest K {ks[code] / (2 * math.pi) / 1e6:.0f} MHz at code {code}")
    for offset in OFFSETS:
        t_lock, fref = acquisition(det, vco, filt, float(vco(0.0)), offset)
        print(f"  free-running {offset * 100:+.0f} % from {fref / 1e9:.4f} GHz: worst model lock "
              f"{t_lock * 1e9:.1f} ns from the ring's start over {len(START_PHASES_DEG)} phases")


def noise_record(folder):
    parts = plotloop.noise_parts(folder, NOISE_OFFSETS_HZ)
    print(f"{folder}: phase-noise estimate at 1.00 GHz, dBc/Hz")
    print("  offset (MHz)  " + "  ".join(f"{name:>13}" for name in parts))
    for k, offset in enumerate(NOISE_OFFSETS_HZ):
        print(f"  {offset / 1e6:12.1f}  " + "  ".join(f"{values[k]:13.1f}" for values in parts.values()))


def spur(folder):
    """The reference spur from the control's ripple over the last 40 cycles of a model bench's
    transistor lock, through the VCO gain that bench printed."""
    fref = reference(folder)
    got = figures(folder)
    time, vec = waves.read_wrdata(os.path.join(folder, "lock.txt"), deck.SAVED)
    window = time >= time[-1] - 40.0 / fref
    ripple = float(np.max(vec["vctl"][window]) - np.min(vec["vctl"][window]))
    kvco = got["kvco_mhz_per_v"] * 1e6
    print(f"{folder}: control ripple {ripple * 1e3:.1f} mV p-p over the last 40 cycles; reference spur at "
          f"2 f_ref {model.reference_spur_dbc(ripple, 2 * fref, kvco):.1f} dBc")


def main(argv):
    if len(argv) < 3 or argv[1] not in ("offsets", "noise", "spur"):
        print("usage: python -m nunloop.modelstudy {offsets|noise|spur} FOLDER...", file=sys.stderr)
        return 2
    action = {"offsets": offsets, "noise": noise_record, "spur": spur}[argv[1]]
    try:
        for folder in argv[2:]:
            action(folder)
    except (blocks.BlockError, model.ModelError, waves.WaveError, OSError, KeyError) as err:
        print(f"modelstudy: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
