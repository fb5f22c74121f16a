import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "ct_cal" / "base"
LIBRARY = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = [LIBRARY / "verilog" / "primitives.v", LIBRARY / "verilog" / "sky130_fd_sc_hd.v"]

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
FIELDS = ("internal", "switching", "leakage", "total")
MODES = ("search", "idle")
SEARCH_LINE = re.compile(r"^search_ps = (\d+)$")


class PowerError(Exception):
    pass


def read_report(path):
    """Watts by group and field from the JSON that report_power -format json writes."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PowerError(f"cannot read {path} ({error.strerror})") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise PowerError(f"{path} is not a power report ({error})") from None
    if not isinstance(data, dict):
        raise PowerError(f"{path} is not a power report")

    report = {}
    for group in GROUPS:
        row = data.get(group)
        if not isinstance(row, dict):
            raise PowerError(f"{path} has no {group} row")
        values = {}
        for field in FIELDS:
            value = row.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PowerError(f"{path} has no number for {group} {field}")
            values[field] = float(value)
        parts = values["internal"] + values["switching"] + values["leakage"]
        if not math.isclose(values["total"], parts, rel_tol=1e-3, abs_tol=1e-12):
            raise PowerError(f"{path}: {group} total {values['total']:g} W is not the sum of its parts {parts:g} W")
        report[group] = values

    # the groups must add up to the total
    for field in FIELDS:
        groups = sum(report[group][field] for group in GROUPS[:-1])
        if not math.isclose(report["Total"][field], groups, rel_tol=1e-3, abs_tol=1e-12):
            raise PowerError(f"{path}: the groups' {field} power does not add up to the total")
    if report["Total"]["total"] <= 0:
        raise PowerError(f"{path} gives no power")
    return report


def figures(search, idle):
    """The printed figures in mW from the two modes' reports."""
    return {
        "search_mw": 1e3 * search["Total"]["total"],
        "search_clock_mw": 1e3 * search["Clock"]["total"],
        "idle_mw": 1e3 * idle["Total"]["total"],
        "idle_clock_mw": 1e3 * idle["Clock"]["total"],
        "leakage_mw": 1e3 * idle["Total"]["leakage"],
    }


def search_time(path):
    """Picoseconds from en rising to done, from the power testbench's log."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path} ({error.strerror})") from None
    times = [int(match.group(1)) for match in map(SEARCH_LINE.match, lines) if match]
    if len(times) != 1 or times[0] <= 0:
        raise PowerError(f"{path} has no single search_ps line")
    return times[0]


def run(command, log, **options):
    with open(log, "w") as file:
        try:
            result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, **options)
        except OSError as error:
            raise PowerError(f"cannot run {command[0]} ({error.strerror})") from None
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exited with {result.returncode}, see {log}")


def main(arguments):
    out = pathlib.Path(arguments[0]).resolve() if arguments else ROOT / "build" / "flow" / "power"
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (RESULTS / name).is_file():
            raise PowerError(f"no {RESULTS / name}, run the flow first")
    for path in [kit / LIBERTY] + [kit / model for model in MODELS]:
        if not path.is_file():
            raise PowerError(f"no {path}")

    # no report outlives the run that wrote it
    out.mkdir(parents=True, exist_ok=True)
    for name in ("power_tb.vvp", "search.vcd", "search.log", "search.json", "idle.json"):
        (out / name).unlink(missing_ok=True)

    # the search's activity, from the routed netlist in Icarus
    testbench = out / "power_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(testbench),
         str(ROOT / "flow" / "power_tb.sv"), str(RESULTS / "6_final.v")] + [str(kit / model) for model in MODELS],
        out / "iverilog.log")
    run(["vvp", "-n", str(testbench)], out / "search.log", cwd=out)
    search_ps = search_time(out / "search.log")

    environment = dict(os.environ, RESULTS_DIR=str(RESULTS), LIBERTY=str(kit / LIBERTY), POWER_DIR=str(out),
                       SEARCH_VCD=str(out / "search.vcd"))
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(ROOT / "flow" / "power.tcl")],
        out / "power.log", env=environment)

    search, idle = (read_report(out / f"{mode}.json") for mode in MODES)
    if idle["Total"]["total"] >= search["Total"]["total"]:
        raise PowerError("the idle power is not below the search's")
    print(f"search_us = {search_ps * 1e-6:.4g}")
    for name, value in figures(search, idle).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PowerError as error:
        sys.exit(f"power: {error}")
