import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import power  # noqa: E402


def row(internal, switching, leakage):
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": internal + switching + leakage}


def report(sequential, clock):
    """A report as report_power -format json writes it, from a sequential and a clock row."""
    rows = {
        "Sequential": row(*sequential),
        "Combinational": row(2e-6, 1e-6, 3e-9),
        "Clock": row(*clock),
        "Macro": row(0.0, 0.0, 0.0),
        "Pad": row(0.0, 0.0, 0.0),
    }
    rows["Total"] = row(*(sum(values[field] for values in rows.values()) for field in ("internal", "switching", "leakage")))
    return rows


def write(path, rows):
    path.write_text(json.dumps(rows, indent=2))
    return path


SEARCH = report((40e-6, 10e-6, 4e-9), (120e-6, 60e-6, 1e-9))
IDLE = report((1e-6, 0.0, 4e-9), (8e-6, 4e-6, 1e-9))


def test_known_report(tmp_path):
    read = power.read_report(write(tmp_path / "search.json", SEARCH))
    assert read["Clock"]["switching"] == pytest.approx(60e-6)
    assert read["Total"]["total"] == pytest.approx(40e-6 + 10e-6 + 4e-9 + 3e-6 + 3e-9 + 180e-6 + 1e-9)


def test_figures_in_milliwatts_and_modes_kept_apart(tmp_path):
    search = power.read_report(write(tmp_path / "search.json", SEARCH))
    idle = power.read_report(write(tmp_path / "idle.json", IDLE))
    figures = power.figures(search, idle)
    assert figures["search_mw"] == pytest.approx(0.233008)
    assert figures["search_clock_mw"] == pytest.approx(0.180001)
    assert figures["idle_mw"] == pytest.approx(0.016008)
    assert figures["idle_clock_mw"] == pytest.approx(0.012001)
    assert figures["leakage_mw"] == pytest.approx(8e-6)

    swapped = power.figures(idle, search)
    assert swapped["search_mw"] == pytest.approx(figures["idle_mw"])
    assert swapped["idle_mw"] == pytest.approx(figures["search_mw"])


def test_report_as_openroad_writes_it(tmp_path):
    text = """{
  "Sequential": {
    "internal": 6.959973e-06,
    "switching": 0.000000e+00,
    "leakage": 2.983342e-09,
    "total": 6.962956e-06
  },
  "Combinational": {
    "internal": 0.000000e+00,
    "switching": 0.000000e+00,
    "leakage": 8.124717e-09,
    "total": 8.124717e-09
  },
  "Clock": {
    "internal": 6.120295e-05,
    "switching": 1.110867e-05,
    "leakage": 3.131419e-09,
    "total": 7.231475e-05
  },
  "Macro": {
    "internal": 0.000000e+00,
    "switching": 0.000000e+00,
    "leakage": 0.000000e+00,
    "total": 0.000000e+00
  },
  "Pad": {
    "internal": 0.000000e+00,
    "switching": 0.000000e+00,
    "leakage": 0.000000e+00,
    "total": 0.000000e+00
  },
  "Total": {
    "internal": 6.816292e-05,
    "switching": 1.110867e-05,
    "leakage": 1.423944e-08,
    "total": 7.928583e-05
  }
}
"""
    path = tmp_path / "idle.json"
    path.write_text(text)
    read = power.read_report(path)
    assert read["Total"]["total"] == pytest.approx(7.928583e-5)
    assert read["Clock"]["internal"] == pytest.approx(6.120295e-5)


def garbled_reports():
    truncated = json.dumps(SEARCH)[:-40]
    no_clock = {group: values for group, values in SEARCH.items() if group != "Clock"}
    text_value = json.loads(json.dumps(SEARCH))
    text_value["Clock"]["switching"] = "6e-5"
    wrong_total = json.loads(json.dumps(SEARCH))
    wrong_total["Clock"]["total"] *= 2
    groups_short = json.loads(json.dumps(SEARCH))
    groups_short["Total"] = row(1e-6, 1e-6, 1e-9)
    no_power = report((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))
    no_power["Combinational"] = row(0.0, 0.0, 0.0)
    no_power["Total"] = row(0.0, 0.0, 0.0)
    return [
        ("truncated", truncated),
        ("not json", "Group Internal Switching Leakage Total\nTotal 1e-4 2e-5 3e-9 1.2e-4\n"),
        ("list", "[1, 2]"),
        ("no clock row", json.dumps(no_clock)),
        ("text value", json.dumps(text_value)),
        ("row total wrong", json.dumps(wrong_total)),
        ("groups do not add up", json.dumps(groups_short)),
        ("no power", json.dumps(no_power)),
        ("empty", ""),
    ]


@pytest.mark.parametrize("name, text", garbled_reports(), ids=[name for name, _ in garbled_reports()])
def test_garbled_report_fails(tmp_path, name, text):
    path = tmp_path / "search.json"
    path.write_text(text)
    with pytest.raises(power.PowerError):
        power.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(power.PowerError, match="cannot read"):
        power.read_report(tmp_path / "idle.json")


def test_missing_flow_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(power, "RESULTS", tmp_path)
    with pytest.raises(power.PowerError, match="run the flow first"):
        power.main([str(tmp_path / "power")])


def test_search_time_from_testbench_log(tmp_path):
    path = tmp_path / "search.log"
    path.write_text("VCD info: dumpfile search.vcd opened for output.\nsearch_ps = 195204125\n$finish called\n")
    assert power.search_time(path) == 195204125


@pytest.mark.parametrize("text", [
    "VCD info: dumpfile search.vcd opened for output.\n",
    "search_ps = 195204125\nsearch_ps = 195204125\n",
    "search_ps = 0\n",
    "search_ps = -5\n",
    "search_ps = 1.95e8\n",
    "FATAL: no done within 2000000000 ps of en rising\n",
    "",
])
def test_garbled_testbench_log_fails(tmp_path, text):
    path = tmp_path / "search.log"
    path.write_text(text)
    with pytest.raises(power.PowerError):
        power.search_time(path)


def test_missing_testbench_log_fails(tmp_path):
    with pytest.raises(power.PowerError, match="cannot read"):
        power.search_time(tmp_path / "search.log")
