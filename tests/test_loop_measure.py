import numpy as np
import pytest

from conftest import KIT_STAND_INS, bench_with_cells, run_deck


def two_pole(name, inputs, output, gain1, pole1, gain2, pole2, invert=False):
    """Two transconductance stages, each into R parallel C, giving gain1*gain2 with poles at pole1, pole2."""
    first = f"g{name}1 {name}n1 vss {inputs} 1m" if invert else f"g{name}1 vss {name}n1 {inputs} 1m"
    resistance1 = gain1 / 1e-3
    resistance2 = gain2 / 1e-3
    return "\n".join([
        first,
        f"r{name}1 {name}n1 vss {resistance1}",
        f"c{name}1 {name}n1 vss {1 / (2 * np.pi * pole1 * resistance1)}",
        f"g{name}2 vss {output} {name}n1 vss 1m",
        f"r{name}2 {output} vss {resistance2}",
        f"c{name}2 {output} vss {1 / (2 * np.pi * pole2 * resistance2)}"])


def stand_ins(ota, mirror, mirror_inverts=True):
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_ota vdd vss en inp inn out tail",
        two_pole("a", "inp inn", "out", *ota),
        ".ends",
        ".subckt ct_ref vdd vss en gate top iptat icharge tail_a tail_b pg sfo ready",
        "efollower top vss gate vss 1",
        "cgate gate vss 10f",
        "cpg pg vss 10f",
        "richarge vdd icharge 10k",
        "rtail_a vdd tail_a 10k",
        "rtail_b vdd tail_b 10k",
        two_pole("b", "pg vss", "sfo", *mirror, invert=mirror_inverts),
        "rready ready vss 1k",
        ".ends"]) + "\n"


def expected_margin(gain1, pole1, gain2, pole2):
    frequency = np.logspace(0, 10, 200001)
    loop = gain1 * gain2 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    unity = np.argmax(np.abs(loop) < 1)
    phase = np.degrees(np.angle(loop[unity]))
    return 180 + (phase - 360 if phase > 0 else phase)


def loop_deck(ota, mirror, mirror_inverts=True):
    return bench_with_cells("loop.sp", stand_ins(ota, mirror, mirror_inverts))


def test_known_margins(tmp_path):
    ota = (100, 1e4, 10, 5e6)
    mirror = (30, 1e5, 3, 2e7)
    figures, log = run_deck(loop_deck(ota, mirror), tmp_path)
    expected = [expected_margin(*ota), expected_margin(*mirror)]
    assert 30 < expected[0] < 80 and expected[0] != pytest.approx(expected[1], abs=5)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1), log


def test_margins_in_the_other_order(tmp_path):
    ota = (30, 1e5, 3, 2e7)
    mirror = (100, 1e4, 10, 5e6)
    figures, log = run_deck(loop_deck(ota, mirror), tmp_path)
    expected = [expected_margin(*ota), expected_margin(*mirror)]
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1), log


def test_positive_mirror_loop_fails(tmp_path):
    figures, log = run_deck(loop_deck((100, 1e4, 10, 5e6), (30, 1e5, 3, 2e7), mirror_inverts=False), tmp_path)
    assert figures["phase_margin_deg"][1] == -999, log


def test_loop_without_unity_gain_fails(tmp_path):
    figures, log = run_deck(loop_deck((0.5, 1e4, 1, 5e6), (30, 1e5, 3, 2e7)), tmp_path)
    assert figures.get("phase_margin_deg", [-999])[0] == -999, log


@pytest.mark.parametrize("rising", ["ota", "mirror"])
def test_rising_phase_gives_negative_margin(tmp_path, rising):
    """Two right-half-plane poles lift the phase to about +140 degrees at the crossing, a margin near -40."""
    unstable = (-3, -1e5, -3.2, -1.2e5)
    stable = (100, 1e4, 10, 5e6)
    ota, mirror = (unstable, stable) if rising == "ota" else (stable, unstable)
    figures, log = run_deck(loop_deck(ota, mirror), tmp_path)
    expected = [expected_margin(*ota), expected_margin(*mirror)]
    assert min(expected) < -30
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1), log
