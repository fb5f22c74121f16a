import math

import pytest

from conftest import bench_with_dut, clock, integrating_clock, run_deck

CODE = "(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/v(vdd)"


def falling(code):
    return 60e6 / (1 + 0.04 * code)


def test_range_known_clock(tmp_path):
    deck = bench_with_dut("range.sp", {"xdut": clock("clk_out", "v(vdd)", f"60e6/(1+0.04*{CODE})")})
    figures, log = run_deck(deck, tmp_path)
    assert figures["f_code0_mhz"] == [pytest.approx(60, rel=2e-3)], log
    assert figures["f_code63_mhz"] == [pytest.approx(falling(63) / 1e6, rel=2e-3)]
    pairs = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
    expected = [(falling(a) - falling(b)) / falling(a) * 100 for a, b in pairs]
    assert figures["carry_step_pct"] == pytest.approx(expected, rel=0.03)


def test_range_rising_clock_gives_negative_steps(tmp_path):
    deck = bench_with_dut("range.sp", {"xdut": clock("clk_out", "v(vdd)", f"40e6*(1+0.005*{CODE})")})
    figures, log = run_deck(deck, tmp_path)
    assert len(figures["carry_step_pct"]) == 6, log
    assert all(step < 0 for step in figures["carry_step_pct"])


def test_range_dead_clock_gives_no_figure(tmp_path):
    deck = bench_with_dut("range.sp", {"xdut": "rdead clk_out 0 1k"})
    figures, _ = run_deck(deck, tmp_path)
    assert "f_code0_mhz" not in figures
    assert "carry_step_pct" not in figures


def held_clock(scale, slope=0.04):
    frequency = f"{scale}/(1+{slope}*{CODE})*(1+2e-4*(temper-27))*(1-0.02*(v(vdd)-1.8))"
    return {"xdut": clock("clk_out", "v(vdd)", frequency)}


@pytest.mark.parametrize("scale, slope, nearest, temperature, supply", [
    (60e6, 0.04, 22, -40, 1.98), (59e6, 0.04, 21, 125, 1.62), (59e6, 0.04, 21, 27, 1.8),
    (32.2e6, 0.02, 0, 125, 1.98), (32.5e6, 0.02, 1, -40, 1.62), (60e6, 0.01, 63, 27, 1.62)])
def test_hold_trims_to_nearest_code(tmp_path, scale, slope, nearest, temperature, supply):
    """The trim at 27 C and 1.8 V keeps the nearer of the searched code and the next one up."""
    deck = bench_with_dut("hold.sp", held_clock(scale, slope), vdd=supply, temperature=temperature)
    figures, log = run_deck(deck, tmp_path)
    assert f"trim code {nearest}," in log, log
    trimmed = scale / (1 + slope * nearest) / 1e6
    mhz = trimmed * (1 + 2e-4 * (temperature - 27)) * (1 - 0.02 * (supply - 1.8))
    assert figures["error_pct"] == [pytest.approx((mhz / 32 - 1) * 100, abs=0.05)]
    assert figures["drift_pct"] == [pytest.approx((mhz / trimmed - 1) * 100, abs=0.05)]


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_hold_duty_cycle(tmp_path, duty):
    frequency = f"59e6/(1+0.04*{CODE})"
    deck = bench_with_dut("hold.sp", {"xdut": clock("clk_out", "v(vdd)", frequency, duty=duty)})
    figures, log = run_deck(deck, tmp_path)
    assert figures["duty_pct"] == [pytest.approx(duty * 100, abs=0.3)], log


def test_hold_dead_clock_gives_no_figure(tmp_path):
    deck = bench_with_dut("hold.sp", {"xdut": "rdead clk_out 0 1k"})
    figures, _ = run_deck(deck, tmp_path)
    assert "error_pct" not in figures


def test_power_known_load(tmp_path):
    load = "rload vdd 0 3.6k\n" + clock("clk_out", "1.8", "32e6")
    deck = bench_with_dut("power.sp", {"xdut": load})
    figures, log = run_deck(deck, tmp_path)
    assert figures["total_mw"] == [pytest.approx(0.9, rel=0.01)], log


def test_power_dead_clock_gives_no_figure(tmp_path):
    deck = bench_with_dut("power.sp", {"xdut": "rload vdd 0 3.6k"})
    figures, _ = run_deck(deck, tmp_path)
    assert "total_mw" not in figures


def gated_oscillator(delays):
    """A 32 MHz clock that starts once en, vdd and vref have each been good for their own delay."""
    lines = []
    for node, threshold, delay in (("en", 1.7, delays["en"]), ("vdd", 1.7, delays["vdd"]), ("vref", 0.44, delays["vref"])):
        capacitance = delay / (1e3 * math.log(2))
        lines += [f"bgood_{node} good_{node} 0 v = v({node}) > {threshold} ? 1 : 0",
                  f"rgood_{node} good_{node} late_{node} 1k",
                  f"cgood_{node} late_{node} 0 {capacitance}"]
    ready = "v(late_en) > 0.5 && v(late_vdd) > 0.5 && v(late_vref) > 0.5"
    lines.append(integrating_clock("clk_out", "1.8", f"({ready}) ? 32e6 : 0"))
    return {"xdut": "\n".join(lines)}


def test_startup_known_delays(tmp_path):
    delays = {"en": 0.3e-6, "vdd": 0.7e-6, "vref": 0.5e-6}
    figures, log = run_deck(bench_with_dut("startup.sp", gated_oscillator(delays)), tmp_path)
    # each supply crosses its threshold a little after its event, and the second rising edge comes one period later
    period = 1 / 32e6
    good = [200e-9 + 0.2e-9 * 1.7 / 1.8, 200e-9 + 100e-9 * 1.7 / 1.8, 500e-9 + 100e-9 * 0.44 / 0.45]
    events = [200e-9, 200e-9, 500e-9]
    waits = [delays["en"], max(delays["en"], delays["vdd"]), delays["vref"]]
    expected = [(g - e + w + period) * 1e6 for g, e, w in zip(good, events, waits)]
    assert figures["time_us"] == pytest.approx(expected, abs=0.01), log


def test_startup_dead_case_fails(tmp_path):
    """A circuit that never starts after a late vref leaves the run without its third figure, and failed."""
    delays = {"en": 0.3e-6, "vdd": 0.7e-6, "vref": 10e-6}
    figures, log = run_deck(bench_with_dut("startup.sp", gated_oscillator(delays)), tmp_path)
    assert len(figures["time_us"]) == 2, log
    assert "exit status 0" not in log


def test_startup_dead_at_enable_gives_no_figure(tmp_path):
    figures, log = run_deck(bench_with_dut("startup.sp", {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    assert "time_us" not in figures
    assert "exit status 0" not in log


def test_trim_known_oscillator(tmp_path):
    """ct_cal in the loop on an oscillator whose frequency against code is known: code 21 is nearest 32 MHz."""
    oscillator = integrating_clock("clk_out", "1.8", f"59e6/(1+0.0405*{CODE.replace('v(vdd)', '1.8')})")
    figures, log = run_deck(bench_with_dut("trim.sp", {"xdut": oscillator}), tmp_path)
    assert "trim code 21," in log, log
    expected = (59 / (1 + 0.0405 * 21) / 32 - 1) * 100
    assert figures["error_pct"] == [pytest.approx(expected, abs=0.05)]


def test_trim_dead_oscillator_gives_no_figure(tmp_path):
    figures, _ = run_deck(bench_with_dut("trim.sp", {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    assert "error_pct" not in figures
