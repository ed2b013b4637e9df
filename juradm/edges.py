"""Exact edge times, duty and frequency"""

import numpy as np


class EdgeError(ValueError):
    """Too few edges, or edges that do not alternate."""


def crossings(time, value, level, band=0.0):
    """Rising and falling times at which value crosses level, interpolated between samples.

    A swing counts only once it has gone band beyond level on the far side, so ringing at the
    threshold gives one edge and not three.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal vectors of two points or more")

    # Mark the band states and keep the samples where the state is known.
    state = np.where(value > band, 1, np.where(value < -band, -1, 0))
    known = np.flatnonzero(state)
    if known.size < 2:
        return np.array([]), np.array([])
    changes = known[1:][np.diff(state[known]) != 0]
    before = known[:-1][np.diff(state[known]) != 0]

    # Interpolate the last threshold crossing inside each swing.
    rises, falls = [], []
    for start, stop in zip(before, changes):
        segment = value[start:stop + 1]
        sign = segment > 0
        index = start + np.flatnonzero(sign[1:] != sign[:-1])[-1]
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (t1 - t0) * (0 - v0) / (v1 - v0) if v1 != v0 else t0
        (rises if state[stop] > 0 else falls).append(moment)
    return np.array(rises), np.array(falls)


def whole_periods(rises, falls, start=-np.inf, stop=np.inf):
    """The edges inside [start, stop], cut to whole periods: the list begins and ends with the same kind of edge.

    Returns (times, kinds) with kinds +1 for a rise and -1 for a fall.
    """
    times = np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)])
    kinds = np.concatenate([np.ones(len(rises), dtype=int), -np.ones(len(falls), dtype=int)])
    inside = (times >= start) & (times <= stop)
    order = np.argsort(times[inside], kind="stable")
    times, kinds = times[inside][order], kinds[inside][order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise EdgeError("rising and falling edges do not alternate")
    last = np.flatnonzero(kinds == kinds[0])[-1] if kinds.size else 0
    if last < 2:
        raise EdgeError("fewer than one whole period between the edges")
    return times[:last + 1], kinds[:last + 1]


def duty_frequency(rises, falls, start=-np.inf, stop=np.inf):
    """Duty (share of time high) and frequency over the whole periods inside [start, stop]."""
    times, kinds = whole_periods(rises, falls, start, stop)
    periods = (len(times) - 1) // 2
    span = times[-1] - times[0]
    intervals = np.diff(times)
    high = intervals[kinds[:-1] > 0].sum()
    return high / span, periods / span


def period_window(rises, falls, start=-np.inf, stop=np.inf):
    """First and last edge of the whole periods inside [start, stop]."""
    times, _ = whole_periods(rises, falls, start, stop)
    return times[0], times[-1]
