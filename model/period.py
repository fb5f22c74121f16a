"""Period of the two-node relaxation oscillator against bank code.

T(code) = sum over both nodes of [ charge_time + comparator_delay + swap_time + reset_charge_time ],
with charge_time the integral of C(V)/I(V) from 0 V to the threshold, and the three delays functions of the
ramp's slope at the threshold.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import interpolate

BITS = 6
CODES = np.arange(2**BITS)


@dataclass
class Node:
    """Capacitance of one timing node against its voltage, with every bit off, and each bit's on-minus-off part."""

    volts: np.ndarray
    base: np.ndarray
    bits: np.ndarray  # one row per bit, same volts

    def capacitance(self, code):
        on = np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)
        return self.base + on @ self.bits


@dataclass
class Current:
    """Charging current from ct_ref against the node voltage."""

    volts: np.ndarray
    amps: np.ndarray

    def at(self, volts):
        return np.interp(volts, self.volts, self.amps)


@dataclass
class Delays:
    """Delays of one transition against the slope of the ramp that ended it, from runs at a few codes."""

    slopes: np.ndarray
    comparator: np.ndarray
    swap: np.ndarray
    reset_charge: np.ndarray

    def at(self, slope):
        # monotone cubic in 1/slope, the ramp's time per volt; held flat outside the measured codes
        order = np.argsort(1 / self.slopes)
        x = (1 / self.slopes)[order]
        where = float(np.clip(1 / slope, x[0], x[-1]))
        return {name: float(interpolate.PchipInterpolator(x, getattr(self, name)[order])(where))
                for name in ("comparator", "swap", "reset_charge")}

    def total(self, slope):
        return sum(self.at(slope).values())


@dataclass
class Oscillator:
    threshold: float
    current: Current
    nodes: dict  # "a", "b" -> Node
    delays: dict = field(default_factory=dict)  # "a", "b" -> Delays of the transition that node a (b) ends


def charge_time(node, current, code, start, stop, points=201):
    """Time for the charging current to take the node from start to stop volts."""
    volts = np.linspace(start, stop, points)
    capacitance = np.interp(volts, node.volts, node.capacitance(code))
    return float(np.trapezoid(capacitance / current.at(volts), volts))


def slope(node, current, code, volts):
    """Ramp rate of the node, volts per second, at the given voltage."""
    return float(current.at(volts) / np.interp(volts, node.volts, node.capacitance(code)))


def half_period(oscillator, side, code):
    node = oscillator.nodes[side]
    ramp = charge_time(node, oscillator.current, code, 0.0, oscillator.threshold)
    rate = slope(node, oscillator.current, code, oscillator.threshold)
    return ramp + oscillator.delays[side].total(rate)


def period(oscillator, code):
    return half_period(oscillator, "a", code) + half_period(oscillator, "b", code)


def frequency(oscillator, codes=CODES):
    return np.array([1 / period(oscillator, int(code)) for code in np.atleast_1d(codes)])


def terms(oscillator, code):
    """Each named term of the period at one code, seconds, summed over both nodes."""
    parts = {"charge": 0.0, "comparator": 0.0, "swap": 0.0, "reset_charge": 0.0}
    for side, node in oscillator.nodes.items():
        parts["charge"] += charge_time(node, oscillator.current, code, 0.0, oscillator.threshold)
        rate = slope(node, oscillator.current, code, oscillator.threshold)
        for name, value in oscillator.delays[side].at(rate).items():
            parts[name] += value
    return parts


def steps_pct(frequencies):
    """Fall of frequency across each code step, as a share of the lower code's frequency."""
    f = np.asarray(frequencies, dtype=float)
    return (f[:-1] - f[1:]) / f[:-1] * 100
