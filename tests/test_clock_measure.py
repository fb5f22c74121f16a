import sys

import numpy as np
import pytest

from conftest import ROOT, bench_with_dut, integrating_clock, run_deck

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


SHORT_PERIOD = 30.85e-9
LONG_PERIOD = 31.46e-9
SPREAD = (0.125, 0.625, 0.375, 0.875, 0.625, 0.125, 0.875, 0.375)


def code_steps(phases, codes=(21, 22), settled=(SHORT_PERIOD, LONG_PERIOD), start=None, containing=None,
               following=None, hold=2, recovery=1.0):
    """Periods of a clock whose code alternates between two codes from start, and the changes as (time, code).

    Each change lands at its phase of a period that lies halfway between the settled ones unless containing
    gives it. The period after it is the new code's settled one unless following gives it, and hold settled
    periods follow, the first of them times recovery.
    """
    settled = dict(zip(codes, settled))
    containing = containing or {}
    following = following or {}
    start = codes[0] if start is None else start
    code = start
    sequence = [settled[code]] * hold
    changes = []
    for index, phase in enumerate(phases):
        new = codes[0] + codes[1] - code
        length = containing.get(index, (settled[code] + settled[new]) / 2)
        changes.append((10e-9 + sum(sequence) + phase * length, new))
        sequence += [length, following.get(index, settled[new]), settled[new] * recovery]
        sequence += [settled[new]] * (hold - 1)
        code = new
    return sequence + [sequence[-1]], changes, start


def clock_and_code(sequence, changes, start):
    """Clock from the periods, rising first at 10 ns, and the code with 1 ns ramps at each change."""
    time, clock = square(sequence, 10e-9)
    corners_time, corners_code, code = [0.0], [float(start)], start
    for moment, new in changes:
        corners_time += [moment - 0.5e-9, moment + 0.5e-9]
        corners_code += [code, new]
        code = new
    return time, clock, np.interp(time, corners_time, corners_code)


def measure_steps(time, clock, code):
    edges = clock_measure.rising_edges(time, clock, SUPPLY / 2)
    return clock_measure.codestep(edges, *clock_measure.code_changes(time, code))


def write_steps(path, time, clock, code):
    columns = [time, clock, time, code, time, np.full_like(time, SUPPLY / 2)]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("start", [21, 22])
def test_codestep_settled_changes_read_zero(start):
    short, long, settled_short, settled_long, shortest, longest = measure_steps(
        *clock_and_code(*code_steps(SPREAD, start=start)))
    assert (short, long) == (21, 22)
    assert settled_short == pytest.approx(SHORT_PERIOD, rel=1e-4)
    assert settled_long == pytest.approx(LONG_PERIOD, rel=1e-4)
    assert shortest == pytest.approx(0, abs=0.01)
    assert longest == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("start", [21, 22])
@pytest.mark.parametrize("index", [2, 5])
def test_codestep_short_period_across_a_change(start, index):
    steps = code_steps(SPREAD, start=start, containing={index: SHORT_PERIOD * 0.99})
    result = measure_steps(*clock_and_code(*steps))
    assert result[4] == pytest.approx(-1, abs=0.01)
    assert result[5] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("start", [21, 22])
@pytest.mark.parametrize("index", [3, 6])
def test_codestep_long_period_across_a_change(start, index):
    steps = code_steps(SPREAD, start=start, containing={index: LONG_PERIOD * 1.01})
    result = measure_steps(*clock_and_code(*steps))
    assert result[4] == pytest.approx(0, abs=0.01)
    assert result[5] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("start", [21, 22])
def test_codestep_reads_the_period_after_a_change(start):
    steps = code_steps(SPREAD, start=start, following={4: SHORT_PERIOD * 0.995, 5: LONG_PERIOD * 1.005})
    result = measure_steps(*clock_and_code(*steps))
    assert result[4] == pytest.approx(-0.5, abs=0.01)
    assert result[5] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.99, 0.98), (0.98, 0.99)])
def test_codestep_takes_the_worst_in_either_order(first, second):
    containing = {1: SHORT_PERIOD * first, 4: SHORT_PERIOD * second,
                  2: LONG_PERIOD * (2 - first), 7: LONG_PERIOD * (2 - second)}
    result = measure_steps(*clock_and_code(*code_steps(SPREAD, containing=containing)))
    assert result[4] == pytest.approx(-2, abs=0.01)
    assert result[5] == pytest.approx(2, abs=0.01)


@pytest.mark.parametrize("settled, short", [((36.9e-9, 37.4e-9), 31), ((37.4e-9, 36.9e-9), 32)])
def test_codestep_orders_the_codes_by_period(settled, short):
    steps = code_steps(SPREAD, codes=(31, 32), settled=settled, containing={2: min(settled) * 0.97})
    result = measure_steps(*clock_and_code(*steps))
    assert result[:2] == (short, 63 - short)
    assert result[2] == pytest.approx(min(settled), rel=1e-4)
    assert result[3] == pytest.approx(max(settled), rel=1e-4)
    assert result[4] == pytest.approx(-3, abs=0.01)


@pytest.mark.parametrize("phases", [
    (0.1, 0.125, 0.2, 0.375, 0.3, 0.625, 0.4, 0.875),
    (0.125, 0.1, 0.375, 0.2, 0.625, 0.3, 0.875, 0.4)])
def test_codestep_phases_not_spread_fail(phases):
    with pytest.raises(clock_measure.MeasureError, match="not spread"):
        measure_steps(*clock_and_code(*code_steps(phases)))


def test_codestep_three_phases_each_way_fail():
    with pytest.raises(clock_measure.MeasureError, match="not spread"):
        measure_steps(*clock_and_code(*code_steps((0.1, 0.4, 0.43, 0.76, 0.76, 0.1))))


@pytest.mark.parametrize("codes", [(21, 23), (21, 21.5), (20.8, 21.8)])
def test_codestep_codes_not_neighbours_fail(codes):
    with pytest.raises(clock_measure.MeasureError, match="neighbouring"):
        measure_steps(*clock_and_code(*code_steps(SPREAD, codes=codes)))


def test_codestep_held_code_fails():
    with pytest.raises(clock_measure.MeasureError, match="neighbouring"):
        measure_steps(*clock_and_code(*code_steps(())))


def test_codestep_too_few_settled_periods_fail():
    with pytest.raises(clock_measure.MeasureError, match="too few"):
        measure_steps(*clock_and_code(*code_steps(SPREAD, hold=1)))


def test_codestep_settles_on_the_last_periods_before_each_change():
    result = measure_steps(*clock_and_code(*code_steps(SPREAD, hold=3, recovery=1.003)))
    assert result[2] == pytest.approx(SHORT_PERIOD, rel=1e-4)
    assert result[3] == pytest.approx(LONG_PERIOD, rel=1e-4)


def test_codestep_clock_stopping_after_the_last_change_fails():
    sequence, changes, start = code_steps(SPREAD)
    with pytest.raises(clock_measure.MeasureError, match="no edge"):
        measure_steps(*clock_and_code(sequence[:-3], changes, start))


def test_codestep_unsettled_code_fails():
    sequence, changes, start = code_steps(SPREAD)
    sequence[-2] *= 1.004
    with pytest.raises(clock_measure.MeasureError, match="not settled"):
        measure_steps(*clock_and_code(sequence, changes, start))


def test_codestep_figures_from_files(tmp_path):
    write_steps(tmp_path / "codestep_trim.txt",
                *clock_and_code(*code_steps(SPREAD, containing={3: SHORT_PERIOD * 0.99})))
    carry = code_steps(SPREAD, codes=(31, 32), settled=(36.9e-9, 37.4e-9), containing={4: 37.4e-9 * 1.03})
    write_steps(tmp_path / "codestep_carry.txt", *clock_and_code(*carry))
    figures = clock_measure.codestep_figures(tmp_path)
    named = dict(figures)
    assert [named[f"trim_{name}"] for name in ("short_code", "long_code")] == [21, 22]
    assert [named[f"carry_{name}"] for name in ("short_code", "long_code")] == [31, 32]
    assert named["trim_short_settled_ns"] == pytest.approx(30.85, rel=1e-4)
    assert named["carry_long_settled_ns"] == pytest.approx(37.4, rel=1e-4)
    shortest = [value for name, value in figures if name == "short_period_pct"]
    longest = [value for name, value in figures if name == "long_period_pct"]
    assert shortest == pytest.approx([-1, 0], abs=0.01)
    assert longest == pytest.approx([0, 3], abs=0.01)


def test_codestep_missing_pair_fails(tmp_path):
    write_steps(tmp_path / "codestep_trim.txt", *clock_and_code(*code_steps(SPREAD)))
    with pytest.raises(clock_measure.MeasureError, match="codestep_carry"):
        clock_measure.codestep_figures(tmp_path)


def test_codestep_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path / "codestep_trim.txt", *clock_and_code(*code_steps(SPREAD)))
    (tmp_path / "codestep_carry.txt").write_text("1e-9 0.0 1e-9 31 1e-9 0.9\n2e-9 0.5 2e-9 x 2e-9 0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_measure.main(["clock_measure.py", "codestep"]) == 1
    assert capsys.readouterr().out.startswith("error:")


@pytest.mark.parametrize("supply, trim", [(1.62, 12), (1.8, 22), (1.98, 40)])
def test_codestep_deck_on_a_known_clock(tmp_path, supply, trim):
    code = f"(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/{supply}"
    oscillator = integrating_clock("clk_out", str(supply), f"40e6/(1+0.01*{code})")
    _, log = run_deck(bench_with_dut("codestep.sp", {"xdut": oscillator}, vdd=supply), tmp_path)
    figures = clock_measure.codestep_figures(tmp_path)
    named = dict(figures)
    assert [named["trim_short_code"], named["trim_long_code"]] == [trim - 1, trim], log
    assert [named["carry_short_code"], named["carry_long_code"]] == [31, 32]
    assert named["carry_long_settled_ns"] == pytest.approx(1e3 / 40 * 1.32, rel=1e-3)
    for name in ("short_period_pct", "long_period_pct"):
        assert [value for key, value in figures if key == name] == pytest.approx([0, 0], abs=0.05)


def test_codestep_deck_with_a_dead_clock_fails(tmp_path):
    run_deck(bench_with_dut("codestep.sp", {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.codestep_figures(tmp_path)
