"""Phase error between the reference and CLK, and the lock time taken from it."""

import math

import numpy as np

from .waves import WaveError

FINAL_CYCLES = 40
LOCK_WINDOW_DEG = 5.0


def phase_errors(ref_edges, clk_edges, period):
    """Edge-by-edge phase error in degrees: for each reference rising edge, the first CLK rising
    edge at or after it, as a fraction of the reference period. Returns (times, degrees)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    if period <= 0:
        raise WaveError("reference period must be positive")
    if len(clk_edges) == 0:
        raise WaveError("CLK never toggles")
    times, errors = [], []
    for t_ref in ref_edges:
        k = np.searchsorted(clk_edges, t_ref)
        if k >= len(clk_edges):
            break
        times.append(t_ref)
        errors.append(360.0 * (clk_edges[k] - t_ref) / period)
    return np.array(times), np.array(errors)


def unwrap_about(errors, centre):
    """Fold each error into centre +- 180 degrees."""
    return centre + (np.asarray(errors) - centre + 180.0) % 360.0 - 180.0


def circular_mean(errors):
    rad = np.radians(errors)
    return math.degrees(math.atan2(np.mean(np.sin(rad)), np.mean(np.cos(rad)))) % 360.0


def lock_time(times, errors, final_cycles=FINAL_CYCLES, window=LOCK_WINDOW_DEG):
    """Lock time and final phase error.

    The final value is the mean of the last `final_cycles` errors. Lock is the end of the last cycle
    whose error lies more than `window` from it, or that holds no CLK edge (an error of a whole period
    or more): the reference edge after it. A run whose last cycles themselves stray beyond the window
    never locked, and gives nan.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) < final_cycles + 1:
        raise WaveError(f"{len(errors)} cycles measured, need more than {final_cycles}")
    missed = errors >= 360.0
    centre = circular_mean(errors[-final_cycles:])
    folded = unwrap_about(errors, centre)
    final = float(np.mean(folded[-final_cycles:]))
    outside = np.nonzero(missed | (np.abs(folded - final) > window))[0]
    if len(outside) == 0:
        return float(times[0]), final
    last = outside[-1]
    if last >= len(errors) - final_cycles:
        return math.nan, final
    return float(times[last + 1]), final
