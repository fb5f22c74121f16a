"""ct_cal's tracking after a passed trim, and the codes it holds over a temperature ramp.

Away from the point where the model's terms were taken, the charge term of the period scales with the
charging current and the delay terms are held.
"""

import math

import numpy as np

from . import search

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMPERATURE = 27.0


def trigger(target):
    """About 1.27% of the target."""
    return (target >> 7) + (target >> 8) + (target >> 10)


def hysteresis(target):
    """About 0.24% of the target."""
    return (target >> 9) + (target >> 11)


def step(code, measure, target, limit=search.COUNT_LIMIT):
    """One tracking step from code: the code kept, and the windows taken as (code, count)."""
    counts = measure(code)
    windows = [(code, sum(counts))]
    current = search.distance(counts, target, limit)
    if current <= trigger(target):
        return code, windows

    neighbour = code + 1 if sum(counts) > target else code - 1
    if not 0 <= neighbour <= search.TOP_CODE:
        return code, windows
    other = measure(neighbour)
    windows.append((neighbour, sum(other)))
    if search.distance(other, target, limit) + hysteresis(target) < current:
        return neighbour, windows
    return code, windows


class Drift:
    """Charging current at the hold row's nine temperatures and supplies, quadratic in temperature."""

    def __init__(self, table):
        points = {(float(temp), float(supply)): float(amps) for (temp, supply), amps in table.items()}
        expected = {(temp, supply) for temp in TEMPERATURES for supply in SUPPLIES}
        if set(points) != expected:
            missing = sorted(expected - set(points))
            extra = sorted(set(points) - expected)
            raise ValueError(f"charging current table lacks {missing} or has stray points {extra}")
        if not all(math.isfinite(amps) and amps > 0 for amps in points.values()):
            raise ValueError("charging current table holds a value that is not a positive number")
        self.points = points

    @classmethod
    def from_rows(cls, rows):
        """From [temp, supply, amps] rows, as model.json keeps them."""
        table = {}
        for row in rows:
            if len(row) != 3:
                raise ValueError(f"charging current row {row} is not temperature, supply and current")
            temp, supply, amps = (float(value) for value in row)
            if (temp, supply) in table:
                raise ValueError(f"charging current given twice at {temp} C and {supply} V")
            table[(temp, supply)] = amps
        return cls(table)

    def at(self, temp, supply):
        if supply not in SUPPLIES:
            raise ValueError(f"no charging current at {supply} V")
        if not TEMPERATURES[0] <= temp <= TEMPERATURES[-1]:
            raise ValueError(f"{temp} C is outside the charging current table")
        amps = 0.0
        for known in TEMPERATURES:
            weight = math.prod((temp - other) / (known - other) for other in TEMPERATURES if other != known)
            amps += weight * self.points[(known, supply)]
        return amps


def curve(terms, drift, temp, supply, measured_at):
    """Frequency of each code at temp and supply, from the period's terms taken at measured_at (temp, supply)."""
    scale = drift.at(*measured_at) / drift.at(temp, supply)
    return np.array([1 / (parts["charge"] * scale + sum(value for name, value in parts.items() if name != "charge"))
                     for parts in terms])


def ramp(start=27, low=-40, high=125):
    """Temperatures of the tracking steps, 1 C apart: down from start to low, then up to high."""
    return list(range(start, low - 1, -1)) + list(range(low + 1, high + 1))


def track(terms, drift, supply, measured_at, nominal, reference_frequency, window, target, random, temperatures=None):
    """Trim at 27 C at supply, as at power-up, then one tracking step a temperature: the trim code and the rows.

    Each row holds the temperature, the windows as [code, count, error against nominal in percent], the code
    kept and, where a neighbour was tried, the step between the two codes in percent.
    """
    trimmed = curve(terms, drift, TRIM_TEMPERATURE, supply, measured_at)
    trimmed_code = code = search.trim(trimmed, reference_frequency, window, target, random)[0]
    rows = []
    for temp in ramp() if temperatures is None else temperatures:
        frequencies = curve(terms, drift, temp, supply, measured_at)
        kept, windows = step(code, search.meter(frequencies, reference_frequency, window, random), target)
        row = {"temp": temp, "windows": [[used, count, (frequencies[used] / nominal - 1) * 100] for used, count in windows],
               "code": kept}
        if len(windows) == 2:
            row["step_pct"] = abs(frequencies[windows[1][0]] / frequencies[code] - 1) * 100
        rows.append(row)
        code = kept
    return trimmed_code, rows


def summary(rows):
    """Errors of every window's code, the number of code changes and the largest step tried."""
    errors = [error for row in rows for _, _, error in row["windows"]]
    changes = sum(row["code"] != row["windows"][0][0] for row in rows)
    steps = [row["step_pct"] for row in rows if "step_pct" in row]
    return errors, changes, max(steps) if steps else None
