import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, delay, duty=0.5, cycles=40, step=1e-12, rise=20e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0, 1)
    return time, 1.8 * value


def test_crossings_find_rising_and_falling_edges_of_known_wave():
    time, value = square(10e-9, 2e-9, duty=0.3)
    rising = edges.crossings(time, value, 0.9, rising=True)
    falling = edges.crossings(time, value, 0.9, rising=False)
    assert np.allclose(np.diff(rising), 10e-9, atol=1e-13)
    assert rising[0] == pytest.approx(2e-9 + 10e-12, abs=1e-13)
    high = falling[0] - rising[0]
    assert high == pytest.approx(3e-9, abs=1e-12)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 10e-9
    assert np.allclose(edges.phase_errors(reference, reference + 100e-12), 100e-12)
    assert np.allclose(edges.phase_errors(reference, reference - 100e-12), -100e-12)
    assert np.allclose(edges.phase_errors(reference, reference + 200e-12), 200e-12)


def test_phase_error_refuses_a_slipped_cycle():
    reference = np.arange(10) * 10e-9
    divided = np.delete(reference + 50e-12, 5)
    with pytest.raises(edges.MeasurementError):
        edges.phase_errors(reference, divided)


def test_lock_verdict_needs_both_decisions_and_small_spread():
    decisions = np.array([0, 1] * 20)
    errors = np.where(decisions == 1, 5e-12, -5e-12)
    assert edges.lock_verdict(decisions, errors)["locked"] == 1

    edge_case = np.array([1] * 32 + [0] * 8)
    verdict = edges.lock_verdict(edge_case, errors)
    assert verdict["locked"] == 1 and verdict["early_count"] == 24 and verdict["late_count"] == 8

    one_sided = np.array([1] * 33 + [0] * 7)
    verdict = edges.lock_verdict(one_sided, errors)
    assert verdict["locked"] == 0 and verdict["early_count"] == 25 and verdict["late_count"] == 7

    lopsided = np.array([0] * 33 + [1] * 7)
    assert edges.lock_verdict(lopsided, errors)["locked"] == 0
    assert edges.lock_verdict(lopsided[::-1], errors)["locked"] == 0

    wide = errors.copy()
    wide[-3] = 45e-12
    verdict = edges.lock_verdict(decisions, wide)
    assert verdict["locked"] == 0 and verdict["error_pkpk_ps"] == pytest.approx(50.0)


def test_lock_verdict_refuses_short_or_garbled_input():
    with pytest.raises(edges.MeasurementError):
        edges.lock_verdict([0, 1] * 10, [0.0] * 20)
    with pytest.raises(edges.MeasurementError):
        edges.lock_verdict([0, 2] * 20, [0.0] * 40)


def test_settling_time_both_orders():
    times = np.arange(10.0)
    errors = np.array([100, 50, 30, 8, 5, -4, 3, 2, -1, 0.5])
    assert edges.settling_time(times, errors, 10) == 3.0
    assert edges.settling_time(times, errors[::-1], 10) is None
    assert edges.settling_time(times, -errors, 10) == 3.0


def test_balance_crossing_of_a_known_slew():
    # 150 ps slewed off at 5 ps a cycle reaches the balance at cycle 30, then overshoots
    times = np.arange(40.0)
    errors = 150.0 - 5.0 * times
    errors[31:] = -12.0
    assert edges.balance_crossing(times, errors) == pytest.approx(30.0)
    # from the other side, and at half the rate, it takes twice as long
    slower = -(150.0 - 2.5 * np.arange(80.0))
    assert edges.balance_crossing(np.arange(80.0), slower) == pytest.approx(60.0)
    # a crossing between cycles is interpolated, not rounded to either
    assert edges.balance_crossing(np.arange(4.0), [9.0, 6.0, 3.0, -3.0]) == pytest.approx(2.5)


def test_balance_crossing_that_never_comes_and_garbled_input():
    assert edges.balance_crossing(np.arange(5.0), [50, 40, 30, 20, 10]) is None
    with pytest.raises(edges.MeasurementError):
        edges.balance_crossing(np.arange(5.0), [50, 40, np.nan, 20, 10])
    with pytest.raises(edges.MeasurementError):
        edges.balance_crossing(np.arange(4.0), [50, 40, 30])
    with pytest.raises(edges.MeasurementError):
        edges.balance_crossing(np.arange(3.0), [0.0, -1.0, -2.0])
    with pytest.raises(edges.MeasurementError):
        edges.balance_crossing([0.0, 2.0, 1.0], [3.0, 2.0, -1.0])


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(tmp_path / "absent.txt", 1)
    garbled = CASES / "edges_garbled.txt"
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(garbled, 2)
    good = CASES / "edges_two_vectors.txt"
    time, (first, second) = edges.read_columns(good, 2)
    assert time.size == 4 and first[2] == pytest.approx(0.9) and second[3] == pytest.approx(0.0)


def test_release_edge_is_the_edge_before_the_line_rises():
    reference = 2e-9 + 10e-9 * np.arange(12)
    assert edges.release_edge(reference, [reference[9] + 0.35e-9]) == 9
    assert edges.release_edge(reference, [reference[3] + 0.1e-9, reference[8]]) == 3


def test_release_edge_refuses_a_late_or_missing_release():
    reference = 2e-9 + 10e-9 * np.arange(12)
    with pytest.raises(edges.MeasurementError):
        edges.release_edge(reference, [reference[4] + 3e-9])
    with pytest.raises(edges.MeasurementError):
        edges.release_edge(reference, [])
    with pytest.raises(edges.MeasurementError):
        edges.release_edge(reference, [1e-9])


def test_fitted_period_of_known_edges():
    rng = np.random.default_rng(3)
    times = 5e-9 + 312.5e-12 * np.arange(400) + rng.normal(0, 0.2e-12, 400)
    assert edges.fitted_period(times) == pytest.approx(312.5e-12, rel=1e-5)
    assert edges.fitted_period(times[::2]) == pytest.approx(625e-12, rel=1e-5)


def test_fitted_period_refuses_short_or_garbled_input():
    for bad in ([1e-9, 2e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9]):
        with pytest.raises(edges.MeasurementError):
            edges.fitted_period(bad)


def test_nearest_pairs_each_reference_edge_with_its_divided_edge():
    reference = 10e-9 * np.arange(6)
    divided = reference[1:] + np.array([40e-12, -30e-12, 3e-9, -4e-9, 0.0])
    assert list(edges.nearest(reference[1:], divided)) == [0, 1, 2, 3, 4]
    with pytest.raises(edges.MeasurementError):
        edges.nearest(reference, divided[1:])


def test_cycle_counts_find_a_missing_oscillator_edge():
    oscillator = 312.5e-12 * np.arange(32 * 6 + 2)
    divided = oscillator[::32][:6] + 10e-12
    assert list(edges.cycle_counts(divided, oscillator)) == [32] * 5
    short = np.delete(oscillator, 70)
    assert list(edges.cycle_counts(divided, short)) == [32, 32, 31, 32, 32]
    with pytest.raises(edges.MeasurementError):
        edges.cycle_counts(divided, oscillator[:100])


def test_cycle_counts_hold_with_divided_edges_on_the_oscillator_edges():
    # divided edges 0.3 ps before and after an oscillator edge by turns: [d_k, d_k+1) would read
    # 31 and 33 by turns, and every period holds 32
    oscillator = 312.5e-12 * np.arange(32 * 7 + 2) + 1e-9
    divided = oscillator[::32][:7] + np.array([0.3, -0.3, 0.3, -0.3, 0.3, -0.3, 0.3]) * 1e-12
    assert list(edges.cycle_counts(divided, oscillator)) == [32] * 6
    for lag in (1e-12, 156e-12, 311e-12):
        assert list(edges.cycle_counts(oscillator[::32][:7] + lag, oscillator)) == [32] * 6


def test_cycle_counts_find_a_divider_that_adds_or_drops_a_cycle():
    oscillator = 312.5e-12 * np.arange(32 * 7 + 2) + 1e-9
    picks = np.array([1, 33, 66, 98, 130, 161, 193])
    assert list(edges.cycle_counts(oscillator[picks] + 0.2e-12, oscillator)) == [32, 33, 32, 32,
                                                                                31, 32]
    assert list(edges.cycle_counts(oscillator[picks] - 0.2e-12, oscillator)) == [32, 33, 32, 32,
                                                                                31, 32]


def test_levels_read_a_known_wave_and_refuse_outside_instants():
    time, value = square(10e-9, 2e-9, duty=0.3)
    assert list(edges.levels(time, value, [3e-9, 6e-9, 13e-9], 0.9)) == [1, 0, 1]
    with pytest.raises(edges.MeasurementError):
        edges.levels(time, value, [time[-1] + 1e-9], 0.9)



def test_step_crossing_of_a_known_slew_either_way():
    # a limit cycle of +-0.2 ps about 45 ps, then 1 ps slewed off at 0.3 ps a cycle
    before = 45.0 + 0.2 * np.where(np.arange(40) % 2, 1.0, -1.0)
    after = 45.0 - 1.0 + 0.3 * np.arange(6.0)
    balance, cycles = edges.step_crossing(np.concatenate([before, after]), 40)
    assert balance == pytest.approx(45.0)
    assert cycles == pytest.approx(1.0 / 0.3)
    balance, cycles = edges.step_crossing(np.concatenate([-before, -after]), 40)
    assert balance == pytest.approx(-45.0)
    assert cycles == pytest.approx(1.0 / 0.3)
    # a step that is never slewed off has no settling
    assert edges.step_crossing(np.concatenate([before, np.full(6, 44.0)]), 40)[1] is None


def test_step_crossing_refuses_a_short_or_garbled_record():
    errors = np.concatenate([np.full(40, 45.0), 44.0 + 0.3 * np.arange(6.0)])
    with pytest.raises(edges.MeasurementError):
        edges.step_crossing(errors, 20)
    with pytest.raises(edges.MeasurementError):
        edges.step_crossing(errors, errors.size - 1)
    errors[30] = np.nan
    with pytest.raises(edges.MeasurementError):
        edges.step_crossing(errors, 40)


def test_held_from_rise_finds_a_dropped_flag():
    time = np.arange(100.0)
    flag = np.where(time >= 20.5, 1.8, 0.0)
    assert edges.held_from_rise(time, flag, 0.9) == (pytest.approx(20.5), True)
    dropped = flag.copy()
    dropped[60] = 0.0
    assert edges.held_from_rise(time, dropped, 0.9) == (pytest.approx(20.5), False)
    assert edges.held_from_rise(time, np.zeros(100), 0.9) == (None, False)


def modulated_crossings(amplitude, frequency=100e6, jitter=0.0, cycles=40, carrier=3.2e9):
    times = np.arange(int(cycles * 10e-9 * carrier)) / carrier
    generator = np.random.default_rng(5)
    return (times + amplitude * np.sin(2 * np.pi * frequency * times + 0.3)
            + jitter * generator.standard_normal(times.size))


def test_folded_line_of_a_known_modulation():
    # 1 fs peak at 100 MHz on 3.2 GHz is a modulation index of 2.01e-5, a line at -99.96 dBc
    line, floor, amplitude = edges.folded_line(modulated_crossings(1e-15), 10e-9, 0.0, 400e-9)
    assert amplitude == pytest.approx(1e-15, rel=0.01)
    assert line == pytest.approx(-99.96, abs=0.1)
    assert floor < line - 40
    # twice the modulation is 6 dB more, and a tone off the reference rate leaves no line
    assert edges.folded_line(modulated_crossings(2e-15), 10e-9, 0.0, 400e-9)[0] \
        == pytest.approx(line + 6.02, abs=0.1)
    off, floor_off, _ = edges.folded_line(modulated_crossings(1e-15, 137e6), 10e-9, 0.0, 400e-9)
    assert off < line - 20


def test_folded_line_floor_rises_with_random_jitter():
    quiet = edges.folded_line(modulated_crossings(1e-15), 10e-9, 0.0, 400e-9)[1]
    noisy_line, noisy, _ = edges.folded_line(modulated_crossings(1e-15, jitter=5e-15), 10e-9,
                                             0.0, 400e-9)
    assert noisy > quiet + 20
    assert noisy_line == pytest.approx(-99.96, abs=1.5)
    assert noisy < noisy_line - 6


def test_folded_line_refuses_a_short_or_garbled_record():
    crossings = modulated_crossings(1e-15)
    with pytest.raises(edges.MeasurementError):
        edges.folded_line(crossings, 10e-9, 0.0, 50e-9)
    with pytest.raises(edges.MeasurementError):
        edges.folded_line(crossings[::-1], 10e-9, 0.0, 400e-9)
    garbled = crossings.copy()
    garbled[100] = np.nan
    with pytest.raises(edges.MeasurementError):
        edges.folded_line(garbled, 10e-9, 0.0, 400e-9)
