import math

import numpy as np
import pytest

from conftest import KIT_STAND_INS, bench_with_cells, run_deck


def reference_stand_in(current):
    """ct_ota and ct_ref stand-ins whose charging output sources the given current expression."""
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_ota vdd vss en inp inn out tail",
        "rout out vss 1meg",
        ".ends",
        ".subckt ct_ref vdd vss en gate top iptat icharge tail_a tail_b pg sfo ready",
        f"bcharge vdd icharge i = {current}",
        "rpg pg vss 1meg",
        "rready ready vss 1meg",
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


def string_stand_in(high_po_ohm, generic_po_ohm):
    """A ct_ref whose 40 uA charging current carries the noise current of its two string resistors in series."""
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_ota vdd vss en inp inn out tail",
        "rout out vss 1meg",
        ".ends",
        ".subckt standin_high_po a b",
        f"rbody a m {high_po_ohm / 2}",
        f"rhead m b {high_po_ohm / 2}",
        ".ends",
        ".subckt standin_generic_po a b",
        f"rsky130_fd_pr__res_generic_po a b {generic_po_ohm}",
        ".ends",
        ".subckt ct_ref vdd vss en gate top iptat icharge tail_a tail_b pg sfo ready",
        "ibias vdd icharge 40u",
        "vsense sense vss 0",
        "xr1 sense middle standin_high_po",
        "xr2 middle vss standin_generic_po",
        "fnoise vdd icharge vsense 1",
        "rtop top vss 1meg",
        "rpg pg vss 1meg",
        "rready ready vss 1meg",
        "rtail_a vdd tail_a 10k",
        "rtail_b vdd tail_b 10k",
        ".ends"]) + "\n"


def band_noise_na(resistance, temperature=300.15):
    """Noise current of a resistor summed over the deck's grid, ten points a decade from 10 kHz to 100 MHz."""
    frequency = 10 ** (4 + np.arange(41) / 10)
    return math.sqrt(4 * 1.380649e-23 * temperature / resistance * np.sum(frequency * math.log(10) / 10)) * 1e9


@pytest.mark.parametrize("high_po, generic_po", [(2e3, 6e3), (6e3, 2e3)])
def test_string_noise_known_shares(tmp_path, high_po, generic_po):
    figures, log = run_deck(bench_with_cells("dr_string_noise.sp", string_stand_in(high_po, generic_po)), tmp_path)
    total = high_po + generic_po
    assert figures["high_po_share_pct"] == [pytest.approx(100 * high_po / total, abs=0.5)], log
    assert figures["generic_po_share_pct"] == [pytest.approx(100 * generic_po / total, abs=0.5)], log
    assert figures["noise_na"] == [pytest.approx(band_noise_na(total), rel=0.02)], log


def test_string_noise_silent_reference_fails(tmp_path):
    quiet = string_stand_in(2e3, 6e3).replace("fnoise vdd icharge vsense 1", "fnoise vdd icharge vsense 0")
    quiet = quiet.replace(".subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1\nrchannel d s 1k", ".subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1\nrchannel d s 1k noisy=0")
    figures, log = run_deck(bench_with_cells("dr_string_noise.sp", quiet), tmp_path)
    assert "noise_na" not in figures and "error: no charging current noise" in log, log
