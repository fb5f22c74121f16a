"""Model records from the model bench's runs: the 64-code curve at each corner and the trim against
reference error. Writes the logic bench's curves into tests/cases and the records' tables into doc.
"""

import datetime
import json
import pathlib
import sys

import numpy as np

from scipy import optimize

from . import bench, period, search

CORNERS = ("tt", "slow", "fast")
REFERENCE_ERRORS_PCT = (-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5)


def load(folder, corner):
    path = pathlib.Path(folder) / corner / "spec" / "model" / corner / "model.json"
    if not path.exists():
        raise FileNotFoundError(f"no model run at {path}")
    return json.loads(path.read_text())


def curve_text(record, command, day):
    periods = 1e12 / np.asarray(record["frequency_hz"])
    lines = [f"# written by make model-records (model/records.py) from `{command}` on {day}",
             f"# model curve at {record['corner']}, code and period in ps"]
    lines += [f"{code} {value:.1f}" for code, value in enumerate(periods)]
    return "\n".join(lines) + "\n"


def trim_sweep(frequencies):
    """Worst lock error and the codes chosen for each reference frequency error."""
    rows = []
    for error in REFERENCE_ERRORS_PCT:
        errors, codes = search.lock_error_pct(np.asarray(frequencies), bench.NOMINAL, bench.REFERENCE * (1 + error / 100),
                                              bench.WINDOW, bench.TARGET, 50, bench.SEED)
        rows.append((error, bench.worst(errors), sorted(set(codes))))
    return rows


def oscillator(record, base_scale=1.0, bit_scale=1.0):
    """The model of one corner from its record, with the node's fixed part or the bank's bits scaled."""
    current = period.Current(np.array(record["current"]["volts"]), np.array(record["current"]["amps"]))
    nodes = {side: period.Node(np.array(data["volts"]), np.array(data["base_f"]) * base_scale, np.array(data["bits_f"]) * bit_scale)
             for side, data in record["capacitance"].items()}
    delays = {side: period.Delays(*(np.array(data[name]) for name in ("slopes", "comparator", "swap", "reset_charge")))
              for side, data in record["delays"].items()}
    return period.Oscillator(record["threshold_v"], current, nodes, delays)


def largest_step(records, **scales):
    return max(period.steps_pct(period.frequency(oscillator(record, **scales))).max() for record in records.values())


def step_attempts(records):
    """The bank as built, then the fixed part raised, then the unit cut, each until every step is at most 2.5%."""
    rows = []
    for name, key in (("as built", None), ("C0 and wiring raised", "base_scale"), ("unit cut", "bit_scale")):
        scale = 1.0
        if key:
            low, high = (1.0, 3.0) if key == "base_scale" else (0.2, 1.0)
            scale = optimize.brentq(lambda value: largest_step(records, **{key: value}) - 2.5, low, high, xtol=1e-4)
        scales = {key: scale} if key else {}
        slow = period.frequency(oscillator(records["slow"], **scales))
        fast = period.frequency(oscillator(records["fast"], **scales))
        steps = [period.steps_pct(period.frequency(oscillator(record, **scales))) for record in records.values()]
        rows.append((name, f"{scale:.3f}", f"{max(step.max() for step in steps):.2f}", f"{min(step.min() for step in steps):.2f}",
                     f"{slow[0] / 1e6:.2f}", f"{fast[63] / 1e6:.2f}"))
    return rows


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(folder, cases, document):
    day = datetime.date.today().isoformat()
    records = {corner: load(folder, corner) for corner in CORNERS}
    for corner, record in records.items():
        command = f"signoff sim signoff/cold_tick.toml model --corner {corner}"
        (pathlib.Path(cases) / f"curve_{corner}.txt").write_text(curve_text(record, command, day))

    frequency = {corner: np.asarray(record["frequency_hz"]) / 1e6 for corner, record in records.items()}
    steps = {corner: (values[:-1] - values[1:]) / values[:-1] * 100 for corner, values in frequency.items()}
    curve_rows = [(code, *(f"{frequency[corner][code]:.3f}" for corner in CORNERS),
                   *((f"{steps[corner][code - 1]:.2f}" if code else "") for corner in CORNERS)) for code in range(64)]
    sweep_rows = []
    for corner in CORNERS:
        for error, worst, codes in trim_sweep(records[corner]["frequency_hz"]):
            sweep_rows.append((corner, f"{error:+d}", f"{worst:+.2f}", " ".join(map(str, codes))))
    drift_rows = []
    for corner in CORNERS:
        drift = records[corner]["current_drift"]
        middle = [amps for temp, supply, amps in drift if temp == 27 and supply == 1.8][0]
        drift_rows += [(corner, f"{temp:g}", f"{supply:g}", f"{amps * 1e6:.3f}", f"{(amps / middle - 1) * 100:+.2f}")
                       for temp, supply, amps in drift]

    attempts = step_attempts(records)

    text = f"""Model records
=============

Generated by ``make model-records`` (model/records.py) on {day}, from the model bench run once at each corner
(``signoff sim signoff/cold_tick.toml model --corner CORNER``, core extracted). Every figure here is a model figure.

Frequency against code
----------------------

Frequency in MHz, and the fall across the step from the code below in percent.

{table(("code", *(f"{c} MHz" for c in CORNERS), *(f"{c} step %" for c in CORNERS)), curve_rows)}

Trim against reference error
----------------------------

The search of ct_cal with a {bench.WINDOW}-period window of a {bench.REFERENCE:g} Hz reference (target {bench.TARGET}),
50 draws of the reference phase each, with the reference off by the given error. The error is the worst
against 32 MHz.

{table(("corner", "reference %", "worst error %", "codes chosen"), sweep_rows)}

Step size against the bank's sizing
-----------------------------------

The model of each corner with the node's fixed capacitance (C0 and wiring) or every bit's capacitance
scaled, until the largest step at any corner is 2.5%. The delays follow the changed slope. Range is the
model's code 0 at slow (at least 42 MHz) and code 63 at fast (at most 24 MHz).

{table(("bank", "scale", "largest step %", "smallest step %", "code 0 slow MHz", "code 63 fast MHz"), attempts)}

Charging current against temperature and supply
-----------------------------------------------

ct_ref's current into the core at 0.225 V, code 0, against its value at 27 C and 1.8 V.

{table(("corner", "temp C", "vdd V", "current uA", "change %"), drift_rows)}
"""
    pathlib.Path(document).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:4])
