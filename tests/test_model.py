import numpy as np
import pytest

from model import bench, blocks, period, search, waveform


def flat_oscillator(unit=10e-15, base=1e-12, amps=45e-6, delays=(1e-9, 0.2e-9, 0.1e-9)):
    volts = np.array([0.0, 0.45])
    node = period.Node(volts, np.full(2, base), np.array([[unit * 2**bit] * 2 for bit in range(6)]))
    current = period.Current(volts, np.full(2, amps))
    slopes = np.array([1e7, 1e9])
    timing = period.Delays(slopes, *(np.full(2, value) for value in delays))
    return period.Oscillator(0.45, current, {"a": node, "b": node}, {"a": timing, "b": timing})


def test_period_equation_at_both_ends():
    oscillator = flat_oscillator()
    # 1 pF to 0.45 V at 45 uA is 10 ns, plus 1.3 ns of delays, twice
    assert period.period(oscillator, 0) == pytest.approx(22.6e-9, rel=1e-6)
    assert period.period(oscillator, 63) == pytest.approx(2 * (16.3e-9 + 1.3e-9), rel=1e-6)
    assert period.frequency(oscillator, [0])[0] == pytest.approx(1 / 22.6e-9, rel=1e-6)


def test_bits_add_in_binary_weight():
    oscillator = flat_oscillator()
    node = oscillator.nodes["a"]
    assert node.capacitance(5)[0] == pytest.approx(1e-12 + 50e-15)
    assert node.capacitance(32)[0] == pytest.approx(1e-12 + 320e-15)


def test_charge_time_follows_capacitance_against_voltage():
    node = period.Node(np.array([0.0, 0.45]), np.array([1e-12, 2e-12]), np.zeros((6, 2)))
    current = period.Current(np.array([0.0, 0.45]), np.full(2, 45e-6))
    assert period.charge_time(node, current, 0, 0.0, 0.45) == pytest.approx(15e-9, rel=1e-6)
    # a start below zero adds time, a start above it saves time
    assert period.charge_time(node, current, 0, 0.0, -0.01) < 0
    assert period.slope(node, current, 0, 0.45) == pytest.approx(45e-6 / 2e-12)


def test_terms_sum_to_the_period():
    oscillator = flat_oscillator()
    assert sum(period.terms(oscillator, 17).values()) == pytest.approx(period.period(oscillator, 17))
    assert period.terms(oscillator, 17)["comparator"] == pytest.approx(2e-9)


def test_delays_interpolate_in_time_per_volt():
    timing = period.Delays(np.array([1e8, 2.5e7]), np.array([1e-9, 2e-9]), np.zeros(2), np.zeros(2))
    # 1/slope of 1e-8 and 4e-8 s/V, midpoint 2.5e-8 s/V
    assert timing.at(4e7)["comparator"] == pytest.approx(1.5e-9)
    assert timing.at(1e9)["comparator"] == pytest.approx(1e-9)
    assert timing.at(1e6)["comparator"] == pytest.approx(2e-9)


def test_steps_are_falls_of_frequency():
    assert period.steps_pct([100.0, 98.0, 97.0]) == pytest.approx([2.0, 100 / 98])
    assert period.steps_pct([97.0, 98.0])[0] < 0


def test_worst_keeps_sign_in_either_order():
    assert bench.worst([1.0, -3.0, 2.0]) == -3.0
    assert bench.worst([-1.0, 3.0, -2.0]) == 3.0
    assert bench.worst([-3.0, 1.0]) == -3.0
    with pytest.raises(ValueError):
        bench.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        bench.worst([])


def integer_curve():
    """130 - 2 code MHz: whole MHz, so a 1 us window counts 260 - 4 code half periods at any phase."""
    return np.array([(130 - 2 * code) * 1e6 for code in range(64)])


def search_once(curve, target, seed=1):
    return search.trim(curve, 1e6, 1, target, np.random.default_rng(seed))[0]


def test_window_counts_half_periods_at_any_phase():
    random = np.random.default_rng(3)
    counts = [search.window_count(32.3e6, 1e-6, 1, random.uniform(0, 1e-6), random.uniform(0, 1 / 32.3e6)) for _ in range(400)]
    assert set(counts) <= {64, 65, 66}
    assert np.mean(counts) == pytest.approx(64.6, abs=0.2)
    assert search.window_count(32e6, 1e-6, 1, 0.3e-6, 1e-9) == 64
    assert search.window_count(32e6, 1e-6, 1, 0.3e-6, 1e-9, limit=20) == 40


def test_search_lands_on_exact_target():
    # 32 MHz at code 49
    assert search_once(integer_curve(), 64) == 49


def test_tie_keeps_the_searched_code():
    # code 37 counts 112 and code 38 counts 108, target 110 is 2 from each
    assert search_once(integer_curve(), 110) == 37


def test_unequal_neighbours_in_both_orders():
    assert search_once(integer_curve(), 111) == 37
    assert search_once(integer_curve(), 109) == 38


def test_search_ends_at_the_ends_of_the_bank():
    assert search_once(integer_curve(), 10_000) == 0
    assert search_once(integer_curve(), 1) == 63


def test_saturated_counter_still_reads_fast():
    # each counter stops at 30, so codes up to 50 read 60; a wrapping counter would read them as slow
    assert search.trim(integer_curve(), 1e6, 1, 50, np.random.default_rng(1), limit=30)[0] == 52
    assert search.trim(integer_curve(), 1e6, 1, 50, np.random.default_rng(1))[0] == 52


def test_lock_error_is_signed_against_nominal():
    curve = integer_curve()
    errors, codes = search.lock_error_pct(curve, 32e6, 1e6, 1, 64, 5, 1)
    assert codes == [49] * 5
    assert errors == pytest.approx([0.0] * 5)
    errors, _ = search.lock_error_pct(curve, 33e6, 1e6, 1, 64, 1, 1)
    assert errors[0] == pytest.approx((32 / 33 - 1) * 100)


def test_crossings_direction_and_time():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert waveform.crossings(time, signal, 2.5) == pytest.approx([2.5])
    assert waveform.crossings(time, signal, 2.5, rising=False) == pytest.approx([7.5])


def synthetic_transition():
    """Node a ramps to 0.45 V at 10 ns, the latch rises 1 ns later, node b restarts from -20 mV."""
    time = np.arange(0, 30e-9, 0.01e-9)
    ramp = np.where(time < 12e-9, 0.045e9 * time, 0.0)
    other = np.where(time < 11.2e-9, 0.0, np.where(time < 11.3e-9, -0.02, -0.02 + 0.05e9 * (time - 11.3e-9)))
    latch = np.where(time < 11e-9, 0.0, 1.8)
    return time, ramp, other, latch, np.full_like(time, 0.45)


def test_transition_events_on_known_waveforms():
    time, ramp, other, latch, threshold = synthetic_transition()
    event = waveform.transition(time, ramp, other, latch, threshold, latch_rising=True, release_level=0.15)
    assert event["trip"] == pytest.approx(10e-9, abs=0.02e-9)
    assert event["toggle"] == pytest.approx(11e-9, abs=0.02e-9)
    assert event["release_volts"] == pytest.approx(-0.02)
    assert event["restart"] == pytest.approx(11.3e-9 + 0.17 / 0.05e9, abs=0.02e-9)
    with pytest.raises(waveform.MissingEvent):
        waveform.transition(time, ramp, other, latch, threshold, latch_rising=False, release_level=0.15)


CAPACITANCE_LOG = "\n".join(
    f"current {pattern} {volts} 4.2e-05 0.45\ncapacitance {pattern} {volts} {6.6e-13 + (2**(pattern - 1) if pattern else 0) * 2.8e-14}"
    for pattern in range(7) for volts in (0, 0.22, 0.44))


def test_capacitance_log_gives_each_bit():
    current, node, threshold = blocks.read_capacitance_log(CAPACITANCE_LOG)
    assert threshold == pytest.approx(0.45)
    assert current.at(0.3) == pytest.approx(4.2e-5)
    assert node.bits[:, 0] == pytest.approx([2.8e-14 * 2**bit for bit in range(6)])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("capacitance 3 0.22", "capacitance 3 0.23"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("current 0 0.44")),
    lambda text: text.replace("capacitance 2 0.44 ", "capacitance 2 0.44 nan "),
    lambda text: text.replace("capacitance 0 0.22 6.6e-13", "capacitance 0 0.22 1e-14"),
    lambda text: "",
])
def test_garbled_capacitance_log_fails(damage):
    with pytest.raises(ValueError):
        blocks.read_capacitance_log(damage(CAPACITANCE_LOG))


def test_missing_frequency_fails():
    assert bench.read_frequencies("frequency 0 55.1\nfrequency 63 17.8\n", (0, 63)) == {0: 55.1e6, 63: 17.8e6}
    with pytest.raises(ValueError):
        bench.read_frequencies("frequency 0 55.1\n", (0, 63))
    with pytest.raises(ValueError):
        bench.read_frequencies("frequency 0 55.1\nfrequency 63 nan\n", (0, 63))


def test_event_table_needs_its_columns(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("time v(a)\n0 0\n1 1\n2 2\n")
    assert waveform.read_table(path, ["time", "v(a)"])["v(a)"] == pytest.approx([0, 1, 2])
    with pytest.raises(ValueError):
        waveform.read_table(path, ["time", "v(b)"])
    path.write_text("time v(a)\n0 0\n")
    with pytest.raises(ValueError):
        waveform.read_table(path, ["time", "v(a)"])


def test_failed_simulation_fails_the_bench(tmp_path):
    with pytest.raises(bench.SimulationFailed):
        bench.run(tmp_path, "broken", "broken deck\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
    text = bench.run(tmp_path, "fine", "fine deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"volts $&v(a)\"\n.endc\n.end\n")
    assert "volts 1" in text
