"""Supply disturbance while locked: a 50 mV step with a 1 ns edge, and 50 mV of supply ripple.

Each run powers up and locks as the lock bench does, then disturbs the IP's supply at DISTURB_NS; the
figure is the peak phase deviation after that point from the mean phase of the quiet window before it.
The step run also writes the ring node P1, the drain current of each of ICTL's legs and the IP's supply
pin, from which measure_edge takes P1's phase against REF and ICTL's kick.
"""

import math

import numpy as np

from . import deck, lockmeas, waves

FREF_HZ = 1.00e9
DISTURB_NS = 220.0
QUIET_NS = 20.0
STOP_NS = 320.0
STEP_V = 0.05
STEP_EDGE_NS = 1.0
RIPPLE_V = 0.05            # amplitude, 100 mV peak to peak
RIPPLE_HZ = 20e6
RIPPLE_MAX_HZ = 500e6
RIPPLE_PERIODS = 2         # the sweep's runs hold at least two ripple periods after DISTURB_NS

# ICTL's legs: the V-I's output devices whose drains are ICTL (ip/vi_conv.spice: XMO0, the base leg, and
# XMO1, the BAND0 leg), each a LEG_MODEL. Change this list when the V-I's output legs change.
ICTL_LEGS = ("xdut.xvi.xmo0", "xdut.xvi.xmo1")
LEG_MODEL = "sky130_fd_pr__nfet_01v8"
P1_NODE = "v(xdut.p1)"
VDD_PIN = "v(vdd)"


def leg_current(instance, model=LEG_MODEL):
    """The drain current vector of a kit transistor. The kit's combined models make each device a
    subcircuit of that name around one MOSFET named M<model>, so the instance inside is
    m.<path>.m<model> and its drain current @m.<path>.m<model>[id] (checked in ngspice 45 against a
    0 V source in series with ICTL, within 0.3 %)."""
    return f"@m.{instance}.m{model}[id]"


def leg_names(legs=ICTL_LEGS):
    return [f"ileg{k}" for k in range(len(legs))]


def edge_probes(legs=ICTL_LEGS):
    """The step run's vectors after deck.SAVED: p1, vdd_ip, then ileg0, ileg1, ... one a leg."""
    probes = [deck.Probe("p1", P1_NODE, [P1_NODE]), deck.Probe("vdd_ip", VDD_PIN, [VDD_PIN])]
    for name, leg in zip(leg_names(legs), legs):
        probes.append(deck.Probe(name, leg_current(leg), [leg_current(leg)]))
    return probes


def edge_names(legs=ICTL_LEGS):
    return deck.SAVED + [p.name for p in edge_probes(legs)]


def step_supply(vdd, ramp_ns):
    """The IP's supply: power-up ramp, then a step of STEP_V with a STEP_EDGE_NS edge."""
    return [f"Vsup sup 0 PWL(0 0 {ramp_ns:g}n {vdd:g} {DISTURB_NS:g}n {vdd:g} "
            f"{DISTURB_NS + STEP_EDGE_NS:g}n {vdd + STEP_V:g})"]


def ripple_supply(vdd, ramp_ns, hz=RIPPLE_HZ):
    """The IP's supply: power-up ramp in series with a sine that starts at DISTURB_NS."""
    return [f"Vsup sup rip PWL(0 0 {ramp_ns:g}n {vdd:g})",
            f"Vrip rip 0 SIN(0 {RIPPLE_V:g} {hz:g} {DISTURB_NS:g}n)"]


def ripple_stop_ns(hz):
    """A ripple run's end: STOP_NS, or RIPPLE_PERIODS ripple periods after DISTURB_NS if that is later."""
    return max(STOP_NS, DISTURB_NS + RIPPLE_PERIODS * 1e9 / hz)


def relative_phase(times, errors, t_disturb, quiet):
    """Each phase (degrees) less the mean of the `quiet` seconds before t_disturb, folded about that
    mean, with the masks of the quiet window and of the cycles from t_disturb on. The run must hold
    edges in every cycle of both windows; a cycle with none (360 deg or more) gives nan phases."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    before = (times >= t_disturb - quiet) & (times < t_disturb)
    after = times >= t_disturb
    if before.sum() < 5 or after.sum() < 5:
        raise waves.WaveError(f"{before.sum()} cycles before and {after.sum()} after the disturbance")
    if np.any(errors[before | after] >= 360.0):
        return np.full(len(errors), math.nan), before, after
    centre = lockmeas.circular_mean(errors[before])
    folded = lockmeas.unwrap_about(errors, centre)
    return folded - float(np.mean(folded[before])), before, after


def peak_deviation(times, errors, t_disturb, quiet):
    """Largest |phase - quiet mean| after t_disturb, in degrees, with the quiet mean taken over the
    `quiet` seconds before it. The run must hold CLK edges in every cycle of both windows."""
    relative, _before, after = relative_phase(times, errors, t_disturb, quiet)
    return float(np.max(np.abs(relative[after])))


def mid_level(time, value, t_from, t_to):
    """Halfway between a node's lowest and highest value over [t_from, t_to)."""
    window = (time >= t_from) & (time < t_to)
    if window.sum() < 2:
        raise waves.WaveError(f"no samples from {t_from * 1e9:g} to {t_to * 1e9:g} ns")
    low, high = float(np.min(value[window])), float(np.max(value[window]))
    if not high > low:
        raise waves.WaveError(f"the node is flat at {low:g} V from {t_from * 1e9:g} to {t_to * 1e9:g} ns")
    return (low + high) / 2


def node_phase(time, value, ref_edges, period, t_disturb, quiet):
    """A node's phase against REF (degrees, each reference rising edge to the node's next rising
    crossing of its own mid level, taken over the quiet window), relative to its quiet mean."""
    level = mid_level(time, value, t_disturb - quiet, t_disturb)
    times, errors = lockmeas.phase_errors(ref_edges, waves.crossings(time, value, level, "rise"), period)
    relative, _before, _after = relative_phase(times, errors, t_disturb, quiet)
    return times, relative


def cycle_means(time, value, edges):
    """The mean of `value` over each interval between neighbouring edges: (interval starts, means)."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if len(edges) < 2:
        raise waves.WaveError("fewer than two edges inside the run: no cycle means")
    grid = np.union1d(time, edges)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (np.interp(grid[1:], time, value)
                                                                  + np.interp(grid[:-1], time, value)) / 2)])
    at = np.interp(edges, grid, cumulative)
    return edges[:-1], np.diff(at) / np.diff(edges)


def ictl(vec, legs=ICTL_LEGS):
    """ICTL (A): the sum of its legs' drain currents. Every leg's vector must be there."""
    names = leg_names(legs)
    missing = [name for name in names if name not in vec]
    if missing:
        raise waves.WaveError(f"no vector for ICTL's legs {missing}")
    return sum(np.asarray(vec[name], dtype=float) for name in names)


def measure_edge(time, vec, fref, legs=ICTL_LEGS):
    """From the step run's waves: p1_deg, the peak deviation of P1's phase against REF after the edge;
    ictl_ua, ICTL's mean over the quiet window; ictl_pct, the largest change of ICTL's mean over a
    reference cycle after the edge, in % of ictl_ua."""
    t_disturb, quiet = DISTURB_NS * 1e-9, QUIET_NS * 1e-9
    for name in ("vref", "p1"):
        if name not in vec:
            raise waves.WaveError(f"no vector {name} in the step run")
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    times, p1 = node_phase(time, vec["p1"], ref, 1.0 / fref, t_disturb, quiet)
    after = times >= t_disturb
    current = ictl(vec, legs)
    starts, means = cycle_means(time, current, ref)
    before = (starts >= t_disturb - quiet) & (starts < t_disturb)
    later = starts >= t_disturb
    if before.sum() < 5 or later.sum() < 5:
        raise waves.WaveError(f"{before.sum()} reference cycles before and {later.sum()} after the edge")
    quiet_mean = float(np.mean(means[before]))
    if not quiet_mean > 1e-6:
        raise waves.WaveError(f"ICTL's legs carry {quiet_mean * 1e6:.3g} uA before the edge")
    return {"p1_deg": float(np.max(np.abs(p1[after]))), "ictl_ua": quiet_mean * 1e6,
            "ictl_pct": 100.0 * float(np.max(np.abs(means[later] - quiet_mean))) / quiet_mean}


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
