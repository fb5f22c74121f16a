"""Crossings and the switching events of one transition between the timing nodes."""

import numpy as np


class MissingEvent(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level in the given direction, linearly interpolated."""
    above = np.asarray(signal) - level
    if not rising:
        above = -above
    index = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    share = -above[index] / (above[index + 1] - above[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise MissingEvent(f"no event after {start:.4g} s")
    return later[0]


def transition(time, ramp, other, latch, threshold, latch_rising, release_level):
    """Events of the last full transition from the ramping node to the other one.

    Returns the threshold crossing, the latch toggle, the other node's lowest point after the toggle (its
    release) with that voltage, and the other node's crossing of release_level.
    """
    time = np.asarray(time, dtype=float)
    ramp, other, latch, threshold = (np.asarray(x, dtype=float) for x in (ramp, other, latch, threshold))
    trips = crossings(time, ramp - threshold, 0.0)
    half = (latch.max() + latch.min()) / 2
    toggles = crossings(time, latch, half, rising=latch_rising)
    starts = crossings(time, other, release_level)
    # the last trip whose toggle and restart both lie inside the run
    for trip in trips[::-1]:
        try:
            toggle = first_after(toggles, trip)
            restart = first_after(starts, toggle)
        except MissingEvent:
            continue
        window = (time >= toggle) & (time <= restart)
        lowest = np.argmin(np.where(window, other, np.inf))
        return {"trip": trip, "toggle": toggle, "release": time[lowest], "release_volts": other[lowest], "restart": restart}
    raise MissingEvent("no complete transition in the run")


def read_table(path, columns):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(names)} named columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, names.index(name)] for name in columns}
