import numpy as np
import pytest

from model import bench, blocks, period, search, tracking, waveform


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


def test_last_step_reuses_the_trial_windows():
    code, measured = search.trim(integer_curve(), 1e6, 1, 110, np.random.default_rng(1))
    assert code == 37
    assert measured == [(32, 132), (48, 68), (40, 100), (36, 116), (38, 108), (37, 112)]


@pytest.mark.parametrize("target, code", [
    # searched code 37 is odd, so 38 was measured before it: 112 against 108
    (110, 37), (111, 37), (109, 38),
    # searched code 38 is even, so 39 was measured after it: 108 against 104
    (106, 38), (107, 38), (105, 39),
])
def test_ties_and_unequal_neighbours_in_both_orders(target, code):
    assert search_once(integer_curve(), target) == code


def test_searched_code_zero_takes_one_more_window():
    # code 0 counts 260 and code 1 counts 256
    code, measured = search.trim(integer_curve(), 1e6, 1, 257, np.random.default_rng(1))
    assert code == 1
    assert measured[-2:] == [(1, 256), (0, 260)]
    assert len(measured) == 7
    assert search_once(integer_curve(), 259) == 0
    assert search_once(integer_curve(), 258) == 0
    assert search_once(integer_curve(), 10_000) == 0


def test_searched_code_63_has_no_neighbour():
    # code 63 counts 8
    code, measured = search.trim(integer_curve(), 1e6, 1, 1, np.random.default_rng(1))
    assert code == 63
    assert [trial for trial, _ in measured] == [32, 48, 56, 60, 62, 63]
    assert search_once(integer_curve(), 8) == 63


def test_saturated_counter_still_reads_fast():
    # each counter stops at 30, so codes up to 50 read 60; a wrapping counter would read them as slow
    assert search.trim(integer_curve(), 1e6, 1, 50, np.random.default_rng(1), limit=30)[0] == 52
    assert search.trim(integer_curve(), 1e6, 1, 50, np.random.default_rng(1))[0] == 52


def test_saturated_count_reads_as_farthest():
    # code 50 reads 60 with both counters stopped and code 51 reads 56, 2 from a target of 58 each
    assert search.trim(integer_curve(), 1e6, 1, 58, np.random.default_rng(1), limit=30)[0] == 51
    assert search.distance((30, 29), 58, limit=30) == float("inf")
    assert search.distance((29, 29), 58, limit=30) == 0


def test_lock_error_is_signed_against_nominal():
    curve = integer_curve()
    errors, codes = search.lock_error_pct(curve, 32e6, 1e6, 1, 64, 5, 1)
    assert codes == [49] * 5
    assert errors == pytest.approx([0.0] * 5)
    errors, _ = search.lock_error_pct(curve, 33e6, 1e6, 1, 64, 1, 1)
    assert errors[0] == pytest.approx((32 / 33 - 1) * 100)


TARGET = 62500


def scripted(counts):
    """A window that reads the given count at each code, split between the two counters."""
    return lambda code: (counts[code] // 2, counts[code] - counts[code] // 2)


def test_trigger_and_hysteresis_are_shifts_of_the_target():
    assert tracking.trigger(TARGET) == 488 + 244 + 61
    assert tracking.hysteresis(TARGET) == 122 + 30
    assert tracking.trigger(64) == 0


def geometric_curve(scale=1.0):
    """32 MHz at code 20, 2% a step."""
    return np.array([32e6 * scale * 1.02 ** (20 - code) for code in range(64)])


def test_constant_frequency_holds_the_code():
    random = np.random.default_rng(5)
    curve = geometric_curve()
    code = search.trim(curve, 32768.0, 32, TARGET, random)[0]
    assert code == 20
    measure = search.meter(curve, 32768.0, 32, random)
    for _ in range(100):
        kept, windows = tracking.step(code, measure, TARGET)
        assert kept == 20 and len(windows) == 1


@pytest.mark.parametrize("scale, code", [(1.015, 21), (0.985, 19)])
def test_drift_moves_the_code_toward_the_target(scale, code):
    measure = search.meter(geometric_curve(scale), 32768.0, 32, np.random.default_rng(5))
    kept, windows = tracking.step(20, measure, TARGET)
    assert kept == code
    assert [used for used, _ in windows] == [20, code]


@pytest.mark.parametrize("neighbour, code", [(TARGET - 740, 21), (TARGET - 748, 20), (TARGET - 800, 20)])
def test_hysteresis_holds_a_neighbour_not_closer_by_enough(neighbour, code):
    # 900 from the target against the neighbour's distance plus 152
    counts = {20: TARGET + 900, 21: neighbour}
    assert tracking.step(20, scripted(counts), TARGET)[0] == code


def test_hysteresis_on_the_fast_side():
    counts = {20: TARGET - 900, 19: TARGET + 740}
    assert tracking.step(20, scripted(counts), TARGET)[0] == 19
    counts = {20: TARGET - 900, 19: TARGET + 748}
    assert tracking.step(20, scripted(counts), TARGET)[0] == 20


@pytest.mark.parametrize("count, windows", [
    (TARGET + 793, [20]), (TARGET + 794, [20, 21]), (TARGET - 793, [20]), (TARGET - 794, [20, 19]),
])
def test_trigger_starts_the_trial(count, windows):
    counts = {19: TARGET, 20: count, 21: TARGET}
    kept, taken = tracking.step(20, scripted(counts), TARGET)
    assert [used for used, _ in taken] == windows
    assert kept == windows[-1]


def test_ends_of_the_bank():
    assert tracking.step(63, scripted({63: TARGET + 1000}), TARGET) == (63, [(63, TARGET + 1000)])
    assert tracking.step(63, scripted({63: TARGET - 1000, 62: TARGET}), TARGET)[0] == 62
    assert tracking.step(0, scripted({0: TARGET - 1000}), TARGET) == (0, [(0, TARGET - 1000)])
    assert tracking.step(0, scripted({0: TARGET + 1000, 1: TARGET}), TARGET)[0] == 1


def test_saturated_count_moves_toward_slower():
    counts = {20: 2 * search.COUNT_LIMIT, 21: 2 * search.COUNT_LIMIT - 10}
    assert tracking.step(20, scripted(counts), 250_000)[0] == 21
    counts = {20: 2 * search.COUNT_LIMIT, 21: 2 * search.COUNT_LIMIT}
    assert tracking.step(20, scripted(counts), 250_000)[0] == 20


def quadratic_table(scale=1.0):
    """40 uA + 0.02 uA/C + 1e-4 uA/C2, times 1, 1.05 and 1.1 at the three supplies."""
    return {(temp, supply): scale * (1 + (supply - 1.62) / 0.18 * 0.05) * (40e-6 + 0.02e-6 * temp + 1e-10 * temp**2)
            for temp in (-40, 27, 125) for supply in (1.62, 1.8, 1.98)}


def test_current_is_quadratic_in_temperature():
    drift = tracking.Drift(quadratic_table())
    assert drift.at(0, 1.62) == pytest.approx(40e-6)
    assert drift.at(100, 1.62) == pytest.approx(43e-6)
    assert drift.at(100, 1.98) == pytest.approx(1.1 * 43e-6)
    assert drift.at(-40, 1.8) == pytest.approx(1.05 * (40e-6 - 0.8e-6 + 0.16e-6))
    with pytest.raises(ValueError):
        drift.at(27, 1.7)
    with pytest.raises(ValueError):
        drift.at(126, 1.8)


def test_charge_term_follows_the_current():
    oscillator = flat_oscillator()
    terms = [period.terms(oscillator, code) for code in range(64)]
    table = {key: 45e-6 for key in quadratic_table()}
    table[(125, 1.98)] = 22.5e-6
    table[(-40, 1.62)] = 90e-6
    drift = tracking.Drift(table)
    # 20 ns of charge and 2.6 ns of delays at code 0
    assert tracking.curve(terms, drift, 27, 1.8, (27, 1.8)) == pytest.approx(period.frequency(oscillator))
    assert tracking.curve(terms, drift, 125, 1.98, (27, 1.8))[0] == pytest.approx(1 / 42.6e-9)
    assert tracking.curve(terms, drift, 27, 1.8, (-40, 1.62))[0] == pytest.approx(1 / 42.6e-9)
    assert tracking.curve(terms, drift, -40, 1.62, (27, 1.8))[0] == pytest.approx(1 / 12.6e-9)


@pytest.mark.parametrize("damage", [
    lambda table: {key: value for key, value in table.items() if key != (27, 1.8)},
    lambda table: {**table, (85, 1.8): 41e-6},
    lambda table: {**table, (27, 1.8): float("nan")},
    lambda table: {**table, (27, 1.8): -41e-6},
    lambda table: {**table, (-40, 1.98): 0.0},
    lambda table: {},
])
def test_garbled_current_table_fails(damage):
    with pytest.raises(ValueError):
        tracking.Drift(damage(quadratic_table()))


DRIFT_LOG = "\n".join(f"drift {temp} {supply} {amps}" for (temp, supply), amps in quadratic_table().items())


def test_drift_log_gives_each_point():
    assert bench.read_drift(DRIFT_LOG).at(100, 1.62) == pytest.approx(43e-6)


@pytest.mark.parametrize("damage", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("drift 125 1.98")),
    lambda text: text.replace("drift 27 1.8 ", "drift 27 1.8 nan "),
    lambda text: text.replace("drift -40 1.62 ", "drift -40 1.62 garbled "),
    lambda text: text + "\ndrift 27 1.8 4e-05",
    lambda text: text.replace("drift 125 1.62", "drift 25 1.62"),
    lambda text: "",
])
def test_garbled_drift_log_fails(damage):
    with pytest.raises(ValueError):
        bench.read_drift(damage(DRIFT_LOG))


def test_ramp_turns_at_the_cold_end():
    temperatures = tracking.ramp()
    assert temperatures[:2] == [27, 26]
    assert temperatures[67:69] == [-40, -39]
    assert temperatures[-1] == 125
    assert len(temperatures) == 68 + 165
    assert temperatures.count(-40) == 1


def test_summary_counts_trial_windows_in_either_order():
    rows = [{"temp": 27, "windows": [[20, 0, 0.4]], "code": 20},
            {"temp": 26, "windows": [[20, 0, 1.1], [21, 0, -1.6]], "code": 21, "step_pct": 2.7},
            {"temp": 25, "windows": [[21, 0, -0.3], [22, 0, 1.9]], "code": 21, "step_pct": 2.2}]
    errors, changes, largest = tracking.summary(rows)
    assert bench.worst(errors) == 1.9
    assert changes == 1
    assert largest == 2.7
    rows[1]["windows"][1][2], rows[2]["windows"][1][2] = -1.9, 1.6
    rows[1]["step_pct"], rows[2]["step_pct"] = 2.2, 2.7
    errors, _, largest = tracking.summary(rows)
    assert bench.worst(errors) == -1.9
    assert largest == 2.7


def test_ramp_follows_a_falling_current():
    oscillator = flat_oscillator(unit=20e-15, base=0.5e-12, amps=40e-6)
    terms = [period.terms(oscillator, code) for code in range(64)]
    frequencies = period.frequency(oscillator)
    flat = tracking.Drift({key: 40e-6 for key in quadratic_table()})
    trimmed, rows = tracking.track(terms, flat, 1.8, (27, 1.8), 32e6, 32768.0, 32, TARGET, np.random.default_rng(2),
                                   temperatures=range(27, 0, -1))
    assert all(row["code"] == trimmed and len(row["windows"]) == 1 for row in rows)
    assert abs(frequencies[trimmed] / 32e6 - 1) < 0.01
    # 8% less current at -40 C slows every code, so the code must fall
    table = {(temp, supply): 40e-6 * (0.92 if temp == -40 else 1.0) for temp, supply in quadratic_table()}
    _, rows = tracking.track(terms, tracking.Drift(table), 1.8, (27, 1.8), 32e6, 32768.0, 32, TARGET,
                             np.random.default_rng(2))
    cold = next(row for row in rows if row["temp"] == -40)
    assert cold["code"] < trimmed
    errors, changes, _ = tracking.summary(rows)
    assert changes >= 2
    assert abs(bench.worst(errors)) < 1.5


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
