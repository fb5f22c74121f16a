import math
import sys

import pytest

from conftest import ROOT, bench_with_dut, clock, integrating_clock, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import clock_measure  # noqa: E402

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
    """A 32 MHz clock, low until en, vdd and vref have each been good for their own delay."""
    lines = []
    for node, threshold, delay in (("en", 1.7, delays["en"]), ("vdd", 1.7, delays["vdd"]), ("vref", 0.44, delays["vref"])):
        capacitance = delay / (1e3 * math.log(2))
        lines += [f"bgood_{node} good_{node} 0 v = v({node}) > {threshold} ? 1 : 0",
                  f"rgood_{node} good_{node} late_{node} 1k",
                  f"cgood_{node} late_{node} 0 {capacitance}"]
    ready = "(v(late_en) > 0.5 && v(late_vdd) > 0.5 && v(late_vref) > 0.5)"
    free = integrating_clock("free", "1.8", f"{ready} ? 32e6 : 0")
    lines += [free, f"bclk clk_out 0 v = {ready} ? v(free) : 0"]
    return {"xdut": "\n".join(lines)}


def startup_figures(folder, delays):
    """Run the startup deck on the gated clock, then its measurement on the waveforms that it wrote."""
    _, log = run_deck(bench_with_dut("startup.sp", gated_oscillator(delays)), folder)
    return dict_of_lists(clock_measure.startup_figures(folder)), log


def dict_of_lists(pairs):
    figures = {}
    for name, value in pairs:
        figures.setdefault(name, []).append(value)
    return figures


def test_startup_known_delays(tmp_path):
    delays = {"en": 0.3e-6, "vdd": 0.7e-6, "vref": 0.5e-6}
    figures, log = startup_figures(tmp_path, delays)
    # each case's clock starts its first whole period once the last of its inputs has been good for its delay
    expected = [0.2e-9 * 1.7 / 1.8 + delays["en"], 100e-9 * 1.7 / 1.8 + delays["vdd"],
                100e-9 * 0.44 / 0.45 + delays["vref"]]
    assert figures["time_us"] == pytest.approx([t * 1e6 for t in expected], abs=0.005), log
    assert figures["overspeed_pct"] == pytest.approx([0, 0, 0], abs=0.5)
    assert figures["no_vref_edges"] == [0]


def test_startup_dead_case_fails(tmp_path):
    """A circuit that never starts after a late vref leaves that case without periods, which must fail."""
    with pytest.raises(clock_measure.MeasureError):
        startup_figures(tmp_path, {"en": 0.3e-6, "vdd": 0.7e-6, "vref": 10e-6})


def test_startup_dead_at_enable_fails(tmp_path):
    run_deck(bench_with_dut("startup.sp", {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.startup_figures(tmp_path)


@pytest.mark.parametrize("bench", ["trim.sp", "trim_reference_high.sp"])
def test_trim_known_oscillator(tmp_path, bench):
    """ct_cal in the loop on an oscillator whose frequency against code is known: code 21 is nearest 32 MHz,
    and with one count of the 1 us window being 1.6%, it counts at least the target and code 22 less at any
    phase, so the search cannot end elsewhere."""
    oscillator = integrating_clock("clk_out", "1.8", f"59.49e6/(1+0.0405*{CODE.replace('v(vdd)', '1.8')})")
    figures, log = run_deck(bench_with_dut(bench, {"xdut": oscillator}), tmp_path)
    assert "trim code 21," in log, log
    expected = (59.49 / (1 + 0.0405 * 21) / 32 - 1) * 100
    assert figures["error_pct"] == [pytest.approx(expected, abs=0.05)]


@pytest.mark.parametrize("bench", ["trim.sp", "trim_reference_high.sp"])
def test_trim_dead_oscillator_gives_no_figure(tmp_path, bench):
    figures, _ = run_deck(bench_with_dut(bench, {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    assert "error_pct" not in figures


def test_ripple_known_supply_slope(tmp_path):
    """A clock whose frequency rises 0.5% for each 10 mV of supply: +-50 mV steps move every later period by
    -2.44% and +2.56%, and 20 mV of ripple moves single periods by at most 1%."""
    slope = 0.5
    clock_line = integrating_clock("clk_out", "v(vdd)", f"32e6*(1 + {slope}*(v(vdd) - 1.8))")
    run_deck(bench_with_dut("ripple.sp", {"xdut": clock_line}), tmp_path)
    figures = dict_of_lists(clock_measure.ripple_figures(tmp_path))["period_error_pct"]
    ripple_3mhz, ripple_20mhz, step_up, step_down = (figures[k:k + 2] for k in range(0, 8, 2))
    assert step_up == pytest.approx([(1 / 1.025 - 1) * 100] * 2, abs=0.05)
    assert step_down == pytest.approx([(1 / 0.975 - 1) * 100] * 2, abs=0.05)
    for shortest, longest in (ripple_3mhz, ripple_20mhz):
        assert -1.01 < shortest < -0.3 and 0.3 < longest < 1.03


def test_ripple_dead_clock_fails(tmp_path):
    run_deck(bench_with_dut("ripple.sp", {"xdut": "rdead clk_out 0 1k"}), tmp_path)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.ripple_figures(tmp_path)
