"""Model parameters read from the block runs' output."""

import re

import numpy as np

from . import period, waveform

RESTART_VOLTS = 0.15
PATTERNS = period.BITS + 1


def read_capacitance_log(text):
    """Current and capacitance at each bias from the capacitance deck's log, as (current, node, threshold)."""
    currents, farads = {}, {}
    for kind, pattern, volts, value, *rest in re.findall(r"(?m)^(current|capacitance) (\d+) (\S+) (\S+)(?: (\S+))?\s*$", text):
        key = (int(pattern), float(volts))
        if kind == "current":
            currents[key] = (float(value), float(rest[0]))
        else:
            farads[key] = float(value)
    volts = sorted({key[1] for key in farads})
    expected = {(pattern, v) for pattern in range(PATTERNS) for v in volts}
    if len(volts) < 2 or set(farads) != expected or set(currents) != expected:
        raise ValueError(f"capacitance run incomplete: {len(farads)} of {len(expected) or PATTERNS * 2} points")
    table = np.array([[farads[(pattern, v)] for v in volts] for pattern in range(PATTERNS)])
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("capacitance run gave a value that is not a positive number")
    # a latch that left its state, or a switch that did not close, shows as a jump along the sweep
    if np.any(table.max(axis=1) > 1.1 * table.min(axis=1)):
        raise ValueError("capacitance moves by more than 10% along the bias sweep")
    amps = np.array([currents[(0, v)][0] for v in volts])
    if np.any(amps <= 0):
        raise ValueError("charging current is not positive")
    threshold = float(np.mean([currents[key][1] for key in currents]))
    node = period.Node(np.array(volts), table[0], table[1:] - table[0])
    return period.Current(np.array(volts), amps), node, threshold


def delays(oscillator, side, runs):
    """Delays of the transition that node `side` ends, from event runs {code: columns}."""
    other = "b" if side == "a" else "a"
    rows = []
    for code, columns in sorted(runs.items()):
        ramp, restart = columns[f"v(xcore.node_{side})"], columns[f"v(xcore.node_{other})"]
        # node a's trip sets the latch, which raises q
        event = waveform.transition(columns["time"], ramp, restart, columns["v(xcore.q)"], columns["v(vref)"],
                                    latch_rising=side == "a", release_level=RESTART_VOLTS)
        node, next_node = oscillator.nodes[side], oscillator.nodes[other]
        start = event["restart"] - period.charge_time(next_node, oscillator.current, code, 0.0, RESTART_VOLTS)
        reset_charge = -period.charge_time(next_node, oscillator.current, code, 0.0, event["release_volts"])
        rows.append((period.slope(node, oscillator.current, code, oscillator.threshold), event["toggle"] - event["trip"],
                     start - event["toggle"] - reset_charge, reset_charge))
    slopes, comparator, swap, reset_charge = (np.array(column) for column in zip(*rows))
    return period.Delays(slopes, comparator, swap, reset_charge)
