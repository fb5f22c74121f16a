"""Datasheet plots from a signoff run's values.csv and the model records."""

import csv
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def read_values(path):
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))
    if not rows:
        raise ValueError(f"{path} holds no values")
    return rows


def frequency_plot(records, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        record = records[corner]
        mhz = [value / 1e6 for value in record["frequency_hz"]]
        axes.plot(range(64), mhz, color=COLOURS[corner], label=f"{corner}, model")
        codes = sorted(int(code) for code in record["circuit_hz"])
        axes.plot(codes, [record["circuit_hz"][str(code)] / 1e6 for code in codes], "o", color=COLOURS[corner],
                  markerfacecolor="none", label=f"{corner}, extracted core")
    axes.axhline(32, color="grey", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def hold_plot(values, out):
    figure, panels = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        points = {}
        for where, value, _ in values["hold"]:
            name, *conditions = where.split()
            if name != corner:
                continue
            settings = dict(condition.split("=") for condition in conditions)
            points.setdefault(float(settings["vdd"]), []).append((float(settings["temp"]), value))
        for supply, series in sorted(points.items()):
            series.sort()
            axes.plot([t for t, _ in series], [v for _, v in series], "o-", label=f"{supply:g} V")
        for limit in (-4, 4):
            axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("error against 32 MHz (%)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def startup_plot(values, out):
    figure, axes = plt.subplots(figsize=(5, 2.8))
    cases = ("enable step", "supply ramp, en high", "vref after vdd")
    width = 0.25
    for index, corner in enumerate(CORNERS):
        times = [value for where, value, _ in values["startup"] if where == corner]
        if len(times) != len(cases):
            raise ValueError(f"startup at {corner}: {len(times)} values, expected {len(cases)}")
        axes.bar([case + (index - 1) * width for case in range(len(cases))], times, width, color=COLOURS[corner], label=corner)
    axes.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(cases)), cases, fontsize=8)
    axes.set_ylabel("start-up (us)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(values_path, records_folder, out_folder):
    values = read_values(values_path)
    records = {}
    for corner in CORNERS:
        path = pathlib.Path(records_folder) / corner / "spec" / "model" / corner / "model.json"
        records[corner] = json.loads(path.read_text())
    out = pathlib.Path(out_folder)
    frequency_plot(records, out / "frequency_code.png")
    hold_plot(values, out / "hold.png")
    startup_plot(values, out / "startup.png")


if __name__ == "__main__":
    main(*sys.argv[1:4])
