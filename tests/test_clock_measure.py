import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import clock_measure  # noqa: E402

SUPPLY = 1.8
STEP = 0.05e-9


def square(periods, start):
    """A clock with 0.2 ns edges, rising through half supply at start and after each period, sampled at 0.05 ns."""
    rises = start + np.concatenate([[0], np.cumsum(periods)])
    corners_time, corners_value = [0.0], [0.0]
    for rise, period in zip(rises[:-1], periods):
        fall = rise + period / 2
        corners_time += [rise - 0.1e-9, rise + 0.1e-9, fall - 0.1e-9, fall + 0.1e-9]
        corners_value += [0, SUPPLY, SUPPLY, 0]
    time = np.arange(0, rises[-1] + 20e-9, STEP)
    return time, np.interp(time, corners_time, corners_value)


def write_case(path, time, clock, event):
    columns = [time, clock, time, np.full_like(time, event), time, np.full_like(time, SUPPLY / 2)]
    np.savetxt(path, np.column_stack(columns))


def settle(count=90, period=31.25e-9):
    return [period] * count


def test_rising_edges_interpolated():
    time = np.array([0, 1, 2, 3, 4.0])
    voltage = np.array([0, 0.4, 1.4, 0.2, 1.8])
    assert clock_measure.rising_edges(time, voltage, 0.9) == pytest.approx([1.5, 3 + 0.7 / 1.6])


def test_steady_clock_starts_at_its_first_edge():
    time, clock = square(settle(), 300e-9)
    start, overspeed = clock_measure.startup(clock_measure.rising_edges(time, clock, 0.9), 200e-9)
    assert start == pytest.approx(100e-9, abs=0.3e-9)
    assert overspeed == pytest.approx(0, abs=0.5)


def test_burst_before_settling():
    # three periods at twice the frequency, then the settled clock
    time, clock = square([15.625e-9] * 3 + settle(), 300e-9)
    start, overspeed = clock_measure.startup(clock_measure.rising_edges(time, clock, 0.9), 200e-9)
    assert overspeed == pytest.approx(100, abs=3)
    assert start == pytest.approx(100e-9 + 3 * 15.625e-9, abs=0.3e-9)


def test_late_settle_from_below():
    # the frequency rises by 1% a period from 80% of the settled one: within 4% after the 17th period
    ratios = np.minimum(0.8 + 0.01 * np.arange(60), 1.0)
    time, clock = square(list(31.25e-9 / ratios) + settle(40), 300e-9)
    edges = clock_measure.rising_edges(time, clock, 0.9)
    start, overspeed = clock_measure.startup(edges, 200e-9)
    first_inside = np.argmax(1 / ratios - 1 <= 0.04)
    assert start == pytest.approx(edges[first_inside] - 200e-9, abs=0.3e-9)
    assert overspeed == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)])
def test_overspeed_takes_the_fastest_period_in_either_order(order):
    periods = [31.25e-9 / order[0], 31.25e-9, 31.25e-9 / order[1]] + settle()
    time, clock = square(periods, 300e-9)
    _, overspeed = clock_measure.startup(clock_measure.rising_edges(time, clock, 0.9), 200e-9)
    assert overspeed == pytest.approx(50, abs=2)


def test_dead_oscillator_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.startup(clock_measure.rising_edges(time, np.zeros_like(time), 0.9), 200e-9)


def test_clock_still_moving_at_the_end_fails():
    ratios = 0.8 + 0.005 * np.arange(90)
    time, clock = square(list(31.25e-9 / ratios), 300e-9)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.startup(clock_measure.rising_edges(time, clock, 0.9), 200e-9)


@pytest.mark.parametrize("short, long", [(0.97, 1.05), (0.94, 1.02)])
def test_deviation_in_both_directions(short, long):
    periods = settle(20) + [31.25e-9 * short, 31.25e-9 * long] + settle(20)
    time, clock = square(periods, 10e-9)
    event = 10e-9 + 20 * 31.25e-9 - 1e-9
    smallest, largest = clock_measure.deviation(clock_measure.rising_edges(time, clock, 0.9), event)
    assert smallest == pytest.approx((short - 1) * 100, abs=0.05)
    assert largest == pytest.approx((long - 1) * 100, abs=0.05)


def test_startup_figures_from_files(tmp_path):
    for name, burst in (("enable", 1.3), ("ramp", 1.0), ("late_vref", 1.05)):
        time, clock = square([31.25e-9 / burst] + settle(), 300e-9)
        write_case(tmp_path / f"startup_{name}.txt", time, clock, 200e-9)
    time = np.arange(0, 3e-6, STEP)
    write_case(tmp_path / "startup_no_vref.txt", time, np.where(time > 1e-6, 0.05, 0.0), 200e-9)
    figures = clock_measure.startup_figures(tmp_path)
    overspeed = [value for name, value in figures if name == "overspeed_pct"]
    assert overspeed == pytest.approx([30, 0, 5], abs=1)
    assert dict(figures)["no_vref_edges"] == 0


def test_no_vref_edges_counted(tmp_path):
    time, clock = square(settle(), 300e-9)
    for name in ("enable", "ramp", "late_vref", "no_vref"):
        write_case(tmp_path / f"startup_{name}.txt", time, clock, 200e-9)
    assert dict(clock_measure.startup_figures(tmp_path))["no_vref_edges"] == 2 * 90


def test_missing_case_fails(tmp_path):
    time, clock = square(settle(), 300e-9)
    write_case(tmp_path / "startup_enable.txt", time, clock, 200e-9)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.startup_figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup_enable.txt").write_text("time clk\n1 nan\n")
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.startup_figures(tmp_path)


def test_main_prints_an_error_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_measure.main(["clock_measure.py", "ripple"]) == 1
    assert capsys.readouterr().out.startswith("error:")
