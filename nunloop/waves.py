"""Waveform reading and edge timing."""

import math

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written for the vectors in `names`.

    wrdata writes a time column before every vector, so a file of n vectors has 2 n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two samples")
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which `value` crosses `level`, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if edge == "rise":
        idx = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        idx = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    a0, a1 = above[idx], above[idx + 1]
    frac = a0 / (a0 - a1)
    return time[idx] + frac * (time[idx + 1] - time[idx])


def frequency(edges, t_from=None):
    """Mean frequency from rising-edge times after t_from (at least three edges)."""
    edges = np.asarray(edges, dtype=float)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if len(edges) < 3:
        raise WaveError(f"only {len(edges)} edges: no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_frequency(edges, t_from, cycles):
    """The production count: `cycles` whole cycles from the first rising edge after t_from."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_from]
    if len(edges) < cycles + 1:
        raise WaveError(f"CLK gave {len(edges)} rising edges after {t_from * 1e9:g} ns; "
                        f"a count of {cycles} cycles needs {cycles + 1}")
    return cycles / (edges[cycles] - edges[0])


def duty_cycle(rises, falls, cycles):
    """Mean high time over period of the last `cycles` whole cycles, in percent."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < cycles + 1:
        raise WaveError(f"only {len(rises)} rising edges for {cycles} cycles")
    starts = rises[-cycles - 1:]
    highs = []
    for begin, end in zip(starts[:-1], starts[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise WaveError(f"cycle at {begin:.4g} s has {len(fall)} falling edges")
        highs.append((fall[0] - begin) / (end - begin))
    return 100.0 * float(np.mean(highs))


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
