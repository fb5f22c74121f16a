"""The model bench: block runs at the corner, the model built from them, and the whole circuit at four codes.

Every figure printed here is a model figure except the whole circuit's own frequencies (f_circuit_*), which
come from the transistors with the core as signoff gives it (extracted, or schematic with --schematic).
"""

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import blocks, decks, period, search, tracking, waveform

BIAS_VOLTS = (0.0, 0.11, 0.22, 0.33, 0.44)
EVENT_CODES = (0, 32, 63)
AGREEMENT_CODES = (0, 21, 42, 63)
NOMINAL = 32e6
REFERENCE = 32768.0
WINDOW = 32
TARGET = 62500
DRAWS = 200
SEED = 7
ERROR = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|.*can't evaluate)")
EVENT_COLUMNS = ("time", "v(xcore.node_a)", "v(xcore.node_b)", "v(xcore.q)", "v(vref)")


class SimulationFailed(RuntimeError):
    pass


def run(folder, name, text):
    """Run one deck in ngspice, one thread, and return its output; any error fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERROR.search(output):
        found = ERROR.search(output)
        raise SimulationFailed(f"{name}: ngspice exit {done.returncode}" + (f", {found.group(0).strip()}" if found else ""))
    return output


def read_frequencies(text, codes):
    found = {int(code): float(mhz) * 1e6 for code, mhz in re.findall(r"(?m)^frequency (\d+) (\S+)\s*$", text)}
    missing = [code for code in codes if code not in found or not np.isfinite(found[code]) or found[code] <= 0]
    if missing:
        raise ValueError(f"whole circuit gave no frequency at code {missing}")
    return found


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def build(folder, header, netlist):
    """Block runs and the model built from them."""
    outputs = {side: run(folder, f"capacitance_{side}", decks.capacitance(header, netlist, side, BIAS_VOLTS, drift=side == "a"))
               for side in ("a", "b")}
    current, node_a, threshold = blocks.read_capacitance_log(outputs["a"])
    _, node_b, _ = blocks.read_capacitance_log(outputs["b"])
    oscillator = period.Oscillator(threshold, current, {"a": node_a, "b": node_b})
    files = [f"events_{code}.txt" for code in EVENT_CODES]
    run(folder, "events", decks.events(header, netlist, EVENT_CODES, files))
    runs = {code: waveform.read_table(folder / name, EVENT_COLUMNS) for code, name in zip(EVENT_CODES, files)}
    for side in ("a", "b"):
        oscillator.delays[side] = blocks.delays(oscillator, side, runs)
    return oscillator, read_drift(outputs["a"])


def read_drift(text):
    """Charging current at the hold row's nine temperatures and supplies from the capacitance run's log."""
    return tracking.Drift.from_rows(re.findall(r"(?m)^drift (\S+) (\S+) (\S+)\s*$", text))


def track(terms, drift, measured_at, seed=SEED):
    """The tracking ramp at each supply, each from the same trim, with its figures."""
    ramps = {}
    for supply in tracking.SUPPLIES:
        trimmed, rows = tracking.track(terms, drift, supply, measured_at, NOMINAL, REFERENCE, WINDOW, TARGET,
                                       np.random.default_rng(seed))
        errors, changes, largest = tracking.summary(rows)
        ramps[supply] = {"trim_code": int(trimmed), "error_pct": worst(errors), "changes": int(changes),
                         "largest_step_pct": largest, "rows": rows}
    return ramps


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = pathlib.Path.cwd()
    oscillator, drift = build(folder, header, netlist)

    frequencies = period.frequency(oscillator)
    steps = period.steps_pct(frequencies)
    circuit = read_frequencies(run(folder, "whole_circuit", decks.whole_circuit(header, netlist, root, AGREEMENT_CODES)), AGREEMENT_CODES)
    agreement = {code: (frequencies[code] / circuit[code] - 1) * 100 for code in AGREEMENT_CODES}
    errors, codes = search.lock_error_pct(frequencies, NOMINAL, REFERENCE, WINDOW, TARGET, DRAWS, SEED)
    terms = [period.terms(oscillator, code) for code in range(64)]
    measured_at = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    ramps = track(terms, drift, measured_at)

    print("# model figures, parameters from block runs at this corner")
    print(f"lock_error_pct = {worst(errors):.4f}")
    print(f"trim_code = {int(np.bincount(codes).argmax())}")
    for value in steps:
        print(f"step_pct = {value:.4f}")
    print(f"agreement_pct = {worst(list(agreement.values())):.4f}")
    for code in AGREEMENT_CODES:
        print(f"f_model_code{code}_mhz = {frequencies[code] / 1e6:.4f}")
        print(f"f_circuit_code{code}_mhz = {circuit[code] / 1e6:.4f}")
        print(f"agreement_code{code}_pct = {agreement[code]:.4f}")
    for code in (0, 63):
        for name, value in terms[code].items():
            print(f"term_{name}_code{code}_pct = {value * frequencies[code] * 100:.3f}")
    print("# tracking from 27 C to -40 C to 125 C after a trim at 27 C, each at its supply, the trial windows' codes included")
    for supply, ramp in ramps.items():
        print(f"# tracking at {supply:g} V, trim code {ramp['trim_code']}")
        print(f"tracking_error_pct = {ramp['error_pct']:.4f}")
        print(f"tracking_changes = {ramp['changes']}")
        if ramp["largest_step_pct"] is None:
            print(f"# tracking tried no neighbour at {supply:g} V")
        else:
            print(f"tracking_step_pct = {ramp['largest_step_pct']:.4f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "frequency_hz": frequencies.tolist(),
        "circuit_hz": {str(code): value for code, value in circuit.items()},
        "threshold_v": oscillator.threshold,
        "current": {"volts": oscillator.current.volts.tolist(), "amps": oscillator.current.amps.tolist()},
        "current_drift": [[temp, supply, amps] for (temp, supply), amps in sorted(drift.points.items())],
        "capacitance": {side: {"volts": node.volts.tolist(), "base_f": node.base.tolist(), "bits_f": node.bits.tolist()}
                        for side, node in oscillator.nodes.items()},
        "delays": {side: {name: getattr(delays, name).tolist() for name in ("slopes", "comparator", "swap", "reset_charge")}
                   for side, delays in oscillator.delays.items()},
        "terms": {str(code): parts for code, parts in enumerate(terms)},
        "measured_at": list(measured_at),
        "tracking": {f"{supply:g}": ramp for supply, ramp in ramps.items()},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError, OSError, waveform.MissingEvent) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
