import pytest

from conftest import KIT_STAND_INS, bench_with_cells, run_deck


def reference_stand_in(current):
    """ct_ota and ct_ref stand-ins whose charging output sources the given current expression."""
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_ota vdd vss en inp inn out tail",
        "rout out vss 1meg",
        ".ends",
        ".subckt ct_ref vdd vss en gate top iptat icharge tail_a tail_b",
        f"bcharge vdd icharge i = {current}",
        "rtop top vss 1meg",
        "rtail_a vdd tail_a 10k",
        "rtail_b vdd tail_b 10k",
        ".ends"]) + "\n"


@pytest.mark.parametrize("coefficient", [1e-3, -4e-4])
def test_mirror_temperature_known_slope(tmp_path, coefficient):
    figures, log = run_deck(bench_with_cells("dr_mirror_temp.sp", reference_stand_in(f"40u*(1+{coefficient}*(temper-27))")), tmp_path)
    expected = [40 * (1 + coefficient * (t - 27)) for t in (-40, 27, 125)]
    assert figures["icharge_ua"] == pytest.approx(expected, rel=1e-3), log
    assert figures["icharge_hot_change_pct"] == [pytest.approx(coefficient * 98 * 100, rel=1e-2)]
    assert figures["icharge_cold_change_pct"] == [pytest.approx(-coefficient * 67 * 100, rel=1e-2)]
    assert figures["icharge_drift_pct"] == [pytest.approx(abs(coefficient) * 165 * 100, rel=1e-2)]


@pytest.mark.parametrize("slope", [0.02, -0.05])
def test_supply_known_slope(tmp_path, slope):
    figures, log = run_deck(bench_with_cells("dr_supply.sp", reference_stand_in(f"40u*(1+{slope}*(v(vdd)-1.8))")), tmp_path)
    expected = [40 * (1 + slope * (v - 1.8)) for v in (1.62, 1.71, 1.8, 1.89, 1.98)]
    assert figures["icharge_ua"] == pytest.approx(expected, rel=1e-3), log
    assert figures["icharge_supply_pct"] == [pytest.approx(slope * 0.36 * 100, rel=1e-2)]


def core_stand_in(delay):
    """Timing node ramping at 60 mV/ns, an instant comparator and a latch whose reset_b falls `delay` after set."""
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_timing vss node icharge steer reset",
        "bramp node vss v = 0.06e9*time",
        "richarge icharge vss 10k",
        ".ends",
        ".subckt ct_comp vdd vss inp inn tail out",
        "bout out vss v = v(vdd)*(0.5 + 0.5*tanh(2000*(v(inp)-v(inn))))",
        "rtail tail vss 10k",
        ".ends",
        ".subckt ct_latch vdd vss en set reset steer_a steer_b reset_a reset_b clk q qb",
        f"tdelay set vss delayed vss z0=50 td={delay}",
        "rmatch delayed vss 50",
        "breset reset_b vss v = v(vdd) - v(delayed)",
        ".ends"]) + "\n"


@pytest.mark.parametrize("delay", [0.3e-9, 0.7e-9])
def test_comparator_delay_known(tmp_path, delay):
    figures, log = run_deck(bench_with_cells("dr_comp_delay.sp", core_stand_in(delay)), tmp_path)
    assert figures["delay_ns"] == [pytest.approx(delay * 1e9, abs=0.03)], log
