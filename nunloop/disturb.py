"""Supply disturbance while locked: a 50 mV step with a 1 ns edge, and 50 mV of 20 MHz ripple.

Each run powers up and locks as the lock bench does, then disturbs the IP's supply at DISTURB_NS; the
figure is the peak phase deviation after that point from the mean phase of the quiet window before it.
"""

import math

import numpy as np

from . import lockmeas, waves

DISTURB_NS = 220.0
QUIET_NS = 20.0
STOP_NS = 320.0
STEP_V = 0.05
STEP_EDGE_NS = 1.0
RIPPLE_V = 0.05            # amplitude, 100 mV peak to peak
RIPPLE_HZ = 20e6


def step_supply(vdd, ramp_ns):
    """The IP's supply: power-up ramp, then a step of STEP_V with a STEP_EDGE_NS edge."""
    return [f"Vsup sup 0 PWL(0 0 {ramp_ns:g}n {vdd:g} {DISTURB_NS:g}n {vdd:g} "
            f"{DISTURB_NS + STEP_EDGE_NS:g}n {vdd + STEP_V:g})"]


def ripple_supply(vdd, ramp_ns):
    """The IP's supply: power-up ramp in series with a sine that starts at DISTURB_NS."""
    return [f"Vsup sup rip PWL(0 0 {ramp_ns:g}n {vdd:g})",
            f"Vrip rip 0 SIN(0 {RIPPLE_V:g} {RIPPLE_HZ:g} {DISTURB_NS:g}n)"]


def peak_deviation(times, errors, t_disturb, quiet):
    """Largest |phase - quiet mean| after t_disturb, in degrees, with the quiet mean taken over the
    `quiet` seconds before it. The run must hold CLK edges in every cycle of both windows."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    before = (times >= t_disturb - quiet) & (times < t_disturb)
    after = times >= t_disturb
    if before.sum() < 5 or after.sum() < 5:
        raise waves.WaveError(f"{before.sum()} cycles before and {after.sum()} after the disturbance")
    if np.any(errors[before | after] >= 360.0):
        return math.nan
    centre = lockmeas.circular_mean(errors[before])
    folded = lockmeas.unwrap_about(errors, centre)
    mean = float(np.mean(folded[before]))
    return float(np.max(np.abs(folded[after] - mean)))


def measure(time, vec, fref, vdd):
    """Lock time before the disturbance and the peak deviation after it, from one run's waves."""
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    times, errors = lockmeas.phase_errors(ref, clk, 1.0 / fref)
    quiet = times < DISTURB_NS * 1e-9
    t_lock, _final = lockmeas.lock_time(times[quiet], errors[quiet],
                                        final_cycles=int(QUIET_NS * 1e-9 * fref))
    if not math.isfinite(t_lock):
        return math.nan, math.nan
    return t_lock, peak_deviation(times, errors, DISTURB_NS * 1e-9, QUIET_NS * 1e-9)
