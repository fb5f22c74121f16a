"""Periods of clk_out written by the startup, supply ripple and code step decks, and their figures.

Each deck writes one file per case with wrdata: time, clk_out, and columns that carry the case's event time
(the code itself in the code step deck) and the measurement's threshold, so that the deck alone holds the
stimulus.
"""

import os
import pathlib
import sys

import numpy as np

STARTUP_TOLERANCE = 0.04
SETTLED_PERIODS = 8
SETTLED_SPREAD = 0.01
CODESTEP_ACROSS = 2
CODESTEP_HOLD = 2
CODESTEP_SPREAD = 0.001
CODESTEP_PHASES = 4
CODESTEP_GAP = 0.5


class MeasureError(Exception):
    pass


def read_waveform(path):
    """Every column of one wrdata file, which must hold three waveforms in time order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 6:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not a waveform")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} is not a waveform in time order")
    return data


def read_case(path):
    """Time, clk_out, event time and threshold from one wrdata file."""
    data = read_waveform(path)
    return data[:, 0], data[:, 1], data[0, 3], data[0, 5]


def rising_edges(time, voltage, level):
    """Times at which the voltage rises through the level, interpolated between samples."""
    above = voltage > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, voltage, level):
    """Number of crossings of the level in either direction."""
    above = voltage > level
    return int(np.count_nonzero(above[:-1] != above[1:]))


def settled_period(edges):
    """Mean of the last periods of the run."""
    periods = np.diff(edges)
    if len(periods) < 2 * SETTLED_PERIODS:
        raise MeasureError(f"only {len(periods)} periods, too few to settle")
    last = periods[-SETTLED_PERIODS:]
    if np.max(np.abs(last / np.mean(last) - 1)) > SETTLED_SPREAD:
        raise MeasureError("the clock has not settled by the end of the run")
    return float(np.mean(last))


def startup(edges, event):
    """Start-up time after the event, and the largest frequency excess over the settled clock in percent.

    The start-up time runs from the event to the rising edge after which every period lies within 4% of
    the settled period.
    """
    edges = edges[edges > event]
    settled = settled_period(edges)
    periods = np.diff(edges)
    outside = np.nonzero(np.abs(periods / settled - 1) > STARTUP_TOLERANCE)[0]
    start = edges[outside[-1] + 1] if len(outside) else edges[0]
    overspeed = (settled / periods.min() - 1) * 100
    return start - event, overspeed


def deviation(edges, event):
    """Smallest and largest period after the event against the mean period before it, in percent."""
    before = np.diff(edges[edges < event])
    after = np.diff(edges[edges > event])
    if len(before) < SETTLED_PERIODS or len(after) < SETTLED_PERIODS:
        raise MeasureError(f"{len(before)} periods before and {len(after)} after the event, too few")
    settled = np.mean(before[-SETTLED_PERIODS:])
    return (after.min() / settled - 1) * 100, (after.max() / settled - 1) * 100


def code_changes(time, code):
    """Times at which the code passes halfway between its two codes, whether each is a step up, and the codes."""
    low, high = np.min(code), np.max(code)
    if max(abs(low - round(low)), abs(high - round(high))) > 0.01 or round(high) - round(low) != 1:
        raise MeasureError(f"the code runs from {low:g} to {high:g}, not between two neighbouring codes")
    middle = (low + high) / 2
    ups = rising_edges(time, code, middle)
    downs = rising_edges(time, -code, -middle)
    times = np.concatenate([ups, downs])
    order = np.argsort(times)
    return times[order], (np.arange(len(times)) < len(ups))[order], int(round(low)), int(round(high))


def codestep(edges, times, up, low, high):
    """Codes and settled periods, shorter first, and the shortest and longest period across a change.

    A period lies across a change if it contains the change or follows that period. Each code's settled
    period is the mean of the last periods before every change and before the end, outside those.
    """
    periods = np.diff(edges)
    containing = np.searchsorted(edges, times, side="right") - 1
    if containing[0] < 0:
        raise MeasureError(f"the code changes at {times[0] * 1e9:.1f} ns, before the first rising edge")
    if containing[-1] + CODESTEP_ACROSS > len(periods):
        raise MeasureError(f"no edge ends the periods after the change at {times[-1] * 1e9:.1f} ns")
    across = np.concatenate([periods[index:index + CODESTEP_ACROSS] for index in containing])

    phases = (times - edges[containing]) / periods[containing]
    for direction, name in ((True, "up"), (False, "down")):
        chosen = np.sort(phases[up == direction])
        gaps = np.diff(np.concatenate([chosen, chosen[:1] + 1]))
        if len(chosen) < CODESTEP_PHASES or gaps.max() > CODESTEP_GAP:
            raise MeasureError(f"steps {name} land at {np.round(chosen, 2)} of the period, not spread over it")

    codes = [high if step else low for step in np.concatenate([[not up[0]], up])]
    starts = np.concatenate([[0], containing + CODESTEP_ACROSS])
    ends = np.concatenate([containing, [len(periods)]])
    settled = {low: [], high: []}
    for code, start, end in zip(codes, starts, ends):
        if end - start < CODESTEP_HOLD:
            raise MeasureError(f"{max(end - start, 0)} settled periods at code {code} before a change, too few")
        settled[code] += list(periods[end - CODESTEP_HOLD:end])
    means = {}
    for code, values in settled.items():
        means[code] = np.mean(values)
        spread = np.max(np.abs(np.array(values) / means[code] - 1))
        if spread > CODESTEP_SPREAD:
            raise MeasureError(f"periods at code {code} spread by {spread * 100:.3f}%, not settled")

    short, long = sorted(means, key=means.get)
    return (short, long, means[short], means[long],
            (across.min() / means[short] - 1) * 100, (across.max() / means[long] - 1) * 100)


def startup_figures(folder):
    """Figures of the startup deck: time and overspeed for each case with vref, edges for the case without."""
    figures = []
    for name in ("enable", "ramp", "late_vref"):
        time, clock, event, level = read_case(folder / f"startup_{name}.txt")
        start, overspeed = startup(rising_edges(time, clock, level), event)
        figures += [("time_us", start * 1e6), ("overspeed_pct", overspeed)]
    time, clock, event, level = read_case(folder / "startup_no_vref.txt")
    figures.append(("no_vref_edges", crossings(time[time > event], clock[time > event], level)))
    return figures


def ripple_figures(folder):
    """Figures of the supply ripple deck: smallest and largest period against the settled one, each case."""
    figures = []
    for name in ("ripple_3mhz", "ripple_20mhz", "step_up", "step_down"):
        time, clock, event, level = read_case(folder / f"ripple_{name}.txt")
        shortest, longest = deviation(rising_edges(time, clock, level), event)
        figures += [("period_error_pct", shortest), ("period_error_pct", longest)]
    return figures


def codestep_figures(folder):
    """Figures of the code step deck, each pair in turn: its codes and settled periods under the pair's name,
    shorter first, then the shortest and longest period across a change against them."""
    figures = []
    for name in ("trim", "carry"):
        data = read_waveform(folder / f"codestep_{name}.txt")
        edges = rising_edges(data[:, 0], data[:, 1], data[0, 5])
        short, long, settled_short, settled_long, shortest, longest = codestep(
            edges, *code_changes(data[:, 0], data[:, 3]))
        figures += [(f"{name}_short_code", short), (f"{name}_long_code", long),
                    (f"{name}_short_settled_ns", settled_short * 1e9), (f"{name}_long_settled_ns", settled_long * 1e9),
                    ("short_period_pct", shortest), ("long_period_pct", longest)]
    return figures


def main(argv):
    measures = {"startup": startup_figures, "ripple": ripple_figures, "codestep": codestep_figures}
    if len(argv) != 2 or argv[1] not in measures:
        print(f"usage: {argv[0]} {'|'.join(measures)}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measures[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
