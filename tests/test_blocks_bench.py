import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import blocks
from blocks import loop_figures
from model.tuning import fine_curve

CASES = Path(__file__).resolve().parent / "cases"
WEIGHTS = 64e3 * 2.0 ** np.arange(8) * np.array([1.0, 1.0, 1.02, 0.98, 1.05, 1.0, 0.97, 1.01])


def read(name):
    return (CASES / name).read_text()


# bands and fine bits

def test_band_list_keeps_band_order():
    table = blocks.band_list({band: 3.5e9 - 1e7 * band for band in reversed(range(64))})
    assert table[0] == 3.5e9 and table[63] == pytest.approx(3.5e9 - 63e7)


@pytest.mark.parametrize("frequencies", [{band: 3e9 for band in range(63)},
                                         {**{band: 3e9 for band in range(63)}, 63: -1.0},
                                         {**{band: 3e9 for band in range(63)}, 63: float("nan")}])
def test_band_list_refuses_a_missing_or_bad_band(frequencies):
    with pytest.raises(blocks.MeasurementError):
        blocks.band_list(frequencies)


def test_nearest_band_picks_the_closest_either_side():
    table = 3.5e9 - 1e7 * np.arange(64)
    assert blocks.nearest_band(table, 3.2e9 + 4e6) == 30
    assert blocks.nearest_band(table, 3.2e9 - 4e6) == 30
    assert blocks.nearest_band(table, 3.2e9 - 6e6) == 31


def test_fine_weights_are_drops_from_code_zero():
    curve = fine_curve(3.21e9, WEIGHTS)
    found = blocks.fine_weights({code: curve[code] for code in range(256)})
    assert found == pytest.approx(WEIGHTS, rel=1e-9)
    assert np.all(found > 0)


def test_fine_weights_refuse_a_missing_code():
    curve = fine_curve(3.21e9, WEIGHTS)
    with pytest.raises(blocks.MeasurementError):
        blocks.fine_weights({code: curve[code] for code in range(128)})


@pytest.mark.parametrize("heavy, carry", [(4, 15), (7, 127)])
def test_worst_carry_follows_the_heavier_bit(heavy, carry):
    weights = 64e3 * 2.0 ** np.arange(8)
    weights[heavy] *= 1.2
    code, step = blocks.worst_carry(3.2e9, weights)
    assert code == carry
    assert step == pytest.approx(weights[heavy] - weights[:heavy].sum())


# detector and path noise

def test_balance_point_from_both_stored_decisions():
    balance, hysteresis = blocks.balance_point(blocks.bisection_rows(read("blocks_balance.log")))
    assert balance == pytest.approx(42.2e-12, abs=0.05e-12)
    assert hysteresis == pytest.approx(0.4e-12, abs=0.09e-12)


def test_balance_hysteresis_keeps_its_sign():
    balance, hysteresis = blocks.balance_point(
        blocks.bisection_rows(read("blocks_balance_swapped.log")))
    assert balance == pytest.approx(42.2e-12, abs=0.05e-12)
    assert hysteresis == pytest.approx(-0.4e-12, abs=0.09e-12)


def test_balance_point_refuses_a_truncated_log():
    with pytest.raises(blocks.MeasurementError):
        blocks.balance_point(blocks.bisection_rows(read("blocks_balance_truncated.log")))


def test_balance_point_refuses_a_garbled_line():
    with pytest.raises(blocks.MeasurementError):
        blocks.bisection_rows(read("blocks_balance_garbled.log"))


def test_balance_point_refuses_decisions_that_overlap():
    rows = [(start, skew, early) for start in (0, 1) for skew, early in
            [(40e-12, 1), (45e-12, 0), (50e-12, 1)]]
    with pytest.raises(blocks.MeasurementError):
        blocks.balance_point(rows, steps=3)


def test_edge_figures_of_the_last_run():
    found = blocks.edge_figures(read("blocks_balance.log"))
    assert found["clock_rise"] == 4.2e-11 and found["crossing"] == 0.72


def test_edge_figures_refuse_a_log_without_them():
    with pytest.raises(blocks.MeasurementError):
        blocks.edge_figures(read("blocks_noise.log"))


def test_noise_totals_by_part():
    found = blocks.noise_totals(read("blocks_noise.log"))
    assert found == {"reference": 2.0e-3, "divided": 1.0e-3, "detector": 4.0e-4}


@pytest.mark.parametrize("name", ["blocks_noise_missing.log", "blocks_noise_garbled.log"])
def test_noise_totals_refuse_a_missing_or_garbled_part(name):
    with pytest.raises(blocks.MeasurementError):
        blocks.noise_totals(read(name))


def test_noise_band_of_a_clock_rise():
    assert blocks.noise_band(40e-12) == pytest.approx(12.5e9)


def test_edge_sigma_is_noise_over_slew():
    # 1 mV on an edge of 0.8 * 1.8 V in 50 ps
    assert blocks.edge_sigma(1e-3, 1.8, 50e-12) == pytest.approx(1e-3 * 50e-12 / 1.44)
    assert blocks.edge_sigma(1e-3, 3.6, 50e-12) == pytest.approx(0.5e-3 * 50e-12 / 1.44)
    with pytest.raises(blocks.MeasurementError):
        blocks.edge_sigma(0.0, 1.8, 50e-12)


# kicks

PERIOD = 1 / 3.2e9


def tank_edges(updates, kicks, drops, stop=200e-9, tau=3e-9):
    """Rising edges of a tank whose edges move by each kick, settling with tau, and run late by
    each relative frequency drop from its update on."""
    still = 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD))
    shift = np.zeros_like(still)
    for update, kick, drop in zip(updates, kicks, drops):
        after = np.clip(still - update, 0, None)
        shift += kick * (1 - np.exp(-after / tau)) + drop * after
    return still + shift, still


@pytest.mark.parametrize("kicks", [(30e-15, -12e-15), (-12e-15, 30e-15)])
def test_kicks_separate_each_update_from_its_frequency_step(kicks):
    updates = [60e-9, 120e-9]
    drops = [2.7e-6, 20e-6]
    toggled, still = tank_edges(updates, kicks, drops)
    times, shift = blocks.edge_shift(toggled, still)
    found = blocks.kicks(times, shift, updates, settle=20e-9)
    assert [result["kick"] for result in found] == pytest.approx(list(kicks), abs=0.5e-15)
    assert [result["slope"] for result in found] == pytest.approx(drops, rel=1e-3)
    first = found[0]
    late = first["time"] > 30e-9
    assert first["excess"][late] == pytest.approx(kicks[0], abs=0.5e-15)
    assert abs(first["excess"][0]) < abs(kicks[0]) * 0.2


def test_kick_sign_is_late_positive():
    toggled, still = tank_edges([60e-9], [40e-15], [0.0], stop=120e-9)
    found = blocks.kicks(*blocks.edge_shift(toggled, still), [60e-9])
    assert found[0]["kick"] == pytest.approx(40e-15, abs=0.5e-15)


def test_kicks_refuse_a_record_that_ends_before_settling():
    toggled, still = tank_edges([60e-9], [40e-15], [1e-6], stop=60e-9 + blocks.KICK_SETTLE)
    with pytest.raises(blocks.MeasurementError):
        blocks.kicks(*blocks.edge_shift(toggled, still), [60e-9])


def test_edge_shift_refuses_a_slipped_edge():
    toggled, still = tank_edges([60e-9], [0.0], [0.0], stop=120e-9)
    toggled = np.delete(toggled, 50)
    with pytest.raises(blocks.MeasurementError):
        blocks.edge_shift(toggled, still)


def test_update_instants_at_the_line_crossing():
    time = np.arange(0, 40e-9, 2e-12)
    rising = 1.8 * np.clip((time - 12.35e-9) / 40e-12, 0, 1)
    falling = 1.8 - 1.8 * np.clip((time - 20.1e-9) / 40e-12, 0, 1)
    found = blocks.update_instants({"time": time, "v(p4)": rising, "v(f0)": falling},
                                   ["p4", "f0"], 1.8)
    assert found == pytest.approx([12.37e-9, 20.12e-9], abs=1e-12)


def test_update_instants_refuse_a_line_that_switches_twice():
    time = np.arange(0, 40e-9, 2e-12)
    line = 1.8 * (((time > 12.4e-9) & (time < 22.4e-9)))
    with pytest.raises(blocks.MeasurementError):
        blocks.update_instants({"time": time, "v(f0)": line}, ["f0"], 1.8)


def test_update_delays_by_line():
    log = "update p4 3.5e-10\nupdate f0 3.6e-10\n"
    assert blocks.update_delays(log, ["p4", "f0"]) == {"p4": 3.5e-10, "f0": 3.6e-10}


@pytest.mark.parametrize("log", ["update p4 3.5e-10\n", "update p4 3.5e-10\nupdate f0 x\n",
                                 "update p4 3.5e-10\nupdate f0 -1e-10\n"])
def test_update_delays_refuse_a_missing_or_garbled_line(log):
    with pytest.raises(blocks.MeasurementError):
        blocks.update_delays(log, ["p4", "f0"])


# impulse sensitivity and tank noise

def test_kick_phases_from_the_rising_edge_before():
    still = 1e-9 + PERIOD * np.arange(100)
    found = blocks.kick_phases(still, [1e-9 + 5.25 * PERIOD, 1e-9 + 7.75 * PERIOD])
    assert found == pytest.approx([np.pi / 2, 3 * np.pi / 2], abs=1e-6)


def test_kick_phases_refuse_a_kick_before_the_first_edge():
    with pytest.raises(blocks.MeasurementError):
        blocks.kick_phases(1e-9 + PERIOD * np.arange(100), [0.5e-9])


@pytest.mark.parametrize("frequency", [3.2e9, 3.19163e9, 3.1e9])
def test_kick_times_step_evenly_across_the_cycle(frequency):
    still = 1e-9 + np.arange(int(250e-9 * frequency)) / frequency
    phases = blocks.kick_phases(still, blocks.kick_times(still))
    expected = 2 * np.pi * np.arange(blocks.ISF_KICKS) / blocks.ISF_KICKS
    assert phases == pytest.approx(expected, abs=1e-6)


def test_kick_times_refuse_a_short_still_run():
    with pytest.raises(blocks.MeasurementError):
        blocks.kick_times(1e-9 + PERIOD * np.arange(int(100e-9 / PERIOD)))


CHARGE = 1e-14
MAXIMUM = 1e-12


def kicked_record(gamma, drift):
    """Edge times and odd shift of a tank with the given impulse sensitivity at 24 kicks, a fast
    settling after each kick, a frequency change that each kick leaves, and a common drift."""
    still = 1e-9 + PERIOD * np.arange(int(250e-9 / PERIOD))
    instants = blocks.kick_times(still)
    phases = blocks.kick_phases(still, instants)
    unit = CHARGE / MAXIMUM * PERIOD / (2 * np.pi)
    steps = -gamma(phases) * unit
    shift = drift * (still - 50e-9) ** 2
    for instant, step, phase in zip(instants, steps, phases):
        after = np.clip(still - instant, 0, None)
        shift += step * (still > instant) * (1 - 0.5 * np.exp(-after / 0.3e-9))
        shift += 0.015 * unit / 1e-9 * np.sin(phase + 1) * after * np.exp(-after / 40e-9)
    return still, shift, instants, phases


@pytest.mark.parametrize("gamma", [np.cos, lambda phase: 0.8 * np.cos(phase) - 0.5 * np.sin(phase)])
def test_impulse_sensitivity_of_a_known_tank_through_a_drift(gamma):
    times, shift, instants, phases = kicked_record(gamma, drift=2e-4 * 1e-15 / 1e-9 ** 2)
    found = blocks.impulse_sensitivity(times, shift, PERIOD, instants, CHARGE, MAXIMUM)
    assert found == pytest.approx(gamma(phases), abs=0.04)

    # the mean shift after each kick less the mean before it errs by far more
    bounds = np.append(instants, times[-1])
    means = [np.mean(shift[(times >= low + 2e-9) & (times < high)])
             for low, high in zip(bounds[:-1], bounds[1:])]
    old = -2 * np.pi * np.diff(np.append(0.0, means)) / PERIOD * MAXIMUM / CHARGE
    assert np.max(np.abs(old - gamma(phases))) > 0.2


def test_impulse_sensitivity_sign_of_a_delay():
    times, shift, instants, phases = kicked_record(np.cos, drift=0.0)
    found = blocks.impulse_sensitivity(times, shift, PERIOD, instants, CHARGE, MAXIMUM)
    assert found[0] == pytest.approx(1.0, abs=0.02)
    swapped = blocks.impulse_sensitivity(times, -shift, PERIOD, instants, CHARGE, MAXIMUM)
    assert swapped == pytest.approx(-found, abs=1e-9)


def test_odd_shift_cancels_the_even_part():
    still = 1e-9 + PERIOD * np.arange(400)
    odd = 1e-13 * np.sin(still / 7e-9)
    even = 3e-13 * (still / 1e-7) ** 2
    times, shift = blocks.odd_shift(still + even + odd, still + even - odd)
    assert shift == pytest.approx(odd, abs=1e-20)


def test_odd_shift_refuses_a_slipped_edge():
    still = 1e-9 + PERIOD * np.arange(400)
    with pytest.raises(blocks.MeasurementError):
        blocks.odd_shift(still, np.delete(still, 200))


def test_impulse_sensitivity_refuses_kicks_without_edges_after():
    times = 50e-9 + PERIOD * np.arange(int(11e-9 / PERIOD))
    with pytest.raises(blocks.MeasurementError):
        blocks.impulse_sensitivity(times, np.zeros_like(times), PERIOD, [60e-9], 1e-14, 1e-12)


def test_impulse_sensitivity_refuses_a_garbled_record():
    times, shift, instants, _ = kicked_record(np.cos, drift=0.0)
    shift[300] = np.nan
    with pytest.raises(blocks.MeasurementError):
        blocks.impulse_sensitivity(times, shift, PERIOD, instants, CHARGE, MAXIMUM)


def test_white_and_flicker_of_a_known_spectrum():
    frequency = np.logspace(4, 10, 61)
    white, flicker = blocks.white_and_flicker(frequency, 3e-22 + 2e-15 / frequency)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-15, rel=1e-6)


def test_white_and_flicker_refuse_a_bad_spectrum():
    frequency = np.logspace(4, 10, 61)
    density = 3e-22 + 2e-15 / frequency
    density[10] = -1.0
    with pytest.raises(blocks.MeasurementError):
        blocks.white_and_flicker(frequency, density)


def test_read_spectrum_refuses_a_garbled_file():
    with pytest.raises(blocks.MeasurementError):
        blocks.read_spectrum(CASES / "blocks_spectrum_garbled.txt")


def test_coil_inductance_from_the_parent(tmp_path):
    assert blocks.coil_inductance() == pytest.approx(1.5e-9)
    (tmp_path / "dco.spice").write_text("* no coil\n")
    with pytest.raises(blocks.MeasurementError):
        blocks.coil_inductance(tmp_path / "dco.spice")


# model rows

def test_model_rows_fail_on_a_broken_parameter_file(capsys):
    for name in ("blocks_garbled.json", "blocks_truncated.json", "no_such_file.json"):
        assert blocks.model_rows(Path(__file__).parent / "cases" / name) == 1
        captured = capsys.readouterr()
        assert "blocks bench failed" in captured.err
        assert "jitter_ps" not in captured.out


def test_model_rows_keep_the_jitter_when_a_transfer_run_loses_lock(monkeypatch, capsys):
    """A jitter-transfer run that loses its band fails the bench, but the jitter and the
    spur, from runs of their own, are still printed; the reverse holds too."""
    path = Path(__file__).parent / "cases" / "blocks_synthetic_tt.json"
    figures = loop_figures.Figures(0.3, 0.35, 0.18, 0.31, 120, -110.0, -104.0, -170.0, -180.0,
                                    -150.0, 1.0)
    transfer = loop_figures.TransferFigures(3.1, 3.1, 4.2, 55.0, 90.5, 7, 1, 95.0, 96.0, 5.2,
                                            3.0, 4.4, 5.0, 0.4, 0.9, 0.25, 0.25)

    def lost(block, seed):
        raise ValueError("the model run with seed 1 lost its band: coarse code moved")

    monkeypatch.setattr(blocks.coldstart, "worst_cold_start",
                        lambda path, seed: SimpleNamespace(lock_time_us=40.0, start_error=1e-12))
    monkeypatch.setattr(loop_figures, "figures", lambda block, seed: figures)
    monkeypatch.setattr(loop_figures, "transfer_figures", lost)
    assert blocks.model_rows(path) == 1
    captured = capsys.readouterr()
    assert "jitter_ps = 0.3" in captured.out and "ref_spur_dbc = -110" in captured.out
    assert "jtf_bw_mhz" not in captured.out
    assert "jitter transfer" in captured.err and "lost its band" in captured.err

    monkeypatch.setattr(loop_figures, "figures", lost)
    monkeypatch.setattr(loop_figures, "transfer_figures", lambda block, seed: transfer)
    assert blocks.model_rows(path) == 1
    captured = capsys.readouterr()
    assert "jtf_bw_mhz = 3.1" in captured.out and "jitter_ps" not in captured.out
    assert "jitter records" in captured.err

    monkeypatch.setattr(loop_figures, "figures", lambda block, seed: figures)
    assert blocks.model_rows(path) == 0
    captured = capsys.readouterr()
    assert "jitter_ps = 0.3" in captured.out and "jtf_bw_mhz = 3.1" in captured.out


# tail, vcm and supply pulling

FM_START = 100e-9


def modulated_edges(deviation, tone=1e6, frequency=3.2e9, stop=1.2e-6):
    """Rising edges of a tank whose frequency is frequency + deviation sin(2 pi tone (t - start))
    from FM_START on."""
    time = np.arange(0.0, stop, 1e-12)
    late = np.clip(time - FM_START, 0.0, None)
    phase = frequency * time + deviation / (2 * np.pi * tone) * (1 - np.cos(2 * np.pi * tone * late))
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]))
    return np.interp(cycles, phase, time)


def fm_of(edges, tone=1e6):
    edges = edges[(edges >= FM_START) & (edges <= FM_START + 1 / tone)]
    times, frequency = blocks.instantaneous_frequency(edges, 1e-15)
    return blocks.fm_deviation(times, frequency, tone, FM_START)


@pytest.mark.parametrize("deviation", [143e3, -60e3])
def test_fm_deviation_of_a_known_tone(deviation):
    measured, quadrature = fm_of(modulated_edges(deviation))
    assert measured == pytest.approx(deviation, rel=0.01)
    assert abs(quadrature) < 0.01 * abs(deviation)


def test_fm_check_against_the_static_sensitivity():
    measured, quadrature = fm_of(modulated_edges(-143e3))
    found, expected, difference, agrees = blocks.fm_check(measured, quadrature, -143e3, 1e6)
    # 143 kHz at 1 MHz: beta 0.143, sidebands at 20 log(beta / 2)
    assert expected == pytest.approx(20 * np.log10(0.0715), abs=1e-6)
    assert abs(difference) < 0.1 and agrees
    # a prediction twice the measured deviation is 6 dB away and fails
    _, _, difference, agrees = blocks.fm_check(measured, quadrature, -286e3, 1e6)
    assert difference == pytest.approx(-6.02, abs=0.1) and not agrees


def test_fm_check_catches_a_swapped_sign():
    measured, quadrature = fm_of(modulated_edges(-143e3))
    with pytest.raises(blocks.MeasurementError, match="sign"):
        blocks.fm_check(measured, quadrature, 143e3, 1e6)


def test_fm_check_refuses_a_lagging_tone():
    with pytest.raises(blocks.MeasurementError, match="lags"):
        blocks.fm_check(50e3, 120e3, 130e3, 1e6)


def test_fm_record_shorter_than_a_period_fails():
    edges = modulated_edges(143e3)
    edges = edges[(edges >= FM_START) & (edges <= FM_START + 0.5e-6)]
    times, frequency = blocks.instantaneous_frequency(edges, 1e-15)
    with pytest.raises(blocks.MeasurementError, match="period"):
        blocks.fm_deviation(times, frequency, 1e6, FM_START)


def test_fm_record_with_a_missing_cycle_fails():
    edges = modulated_edges(143e3)
    with pytest.raises(blocks.MeasurementError, match="missing"):
        blocks.instantaneous_frequency(np.delete(edges, 500), 1e-15)


def test_sensitivity_is_the_frequency_change_over_the_step():
    base, moved = {"frequency": 3.2e9}, {"frequency": 3.2e9 - 720e3}
    assert blocks.sensitivity(base, moved, 10e-6, "tail") == pytest.approx(-72e9)
    assert blocks.sensitivity(moved, base, 10e-6, "tail") == pytest.approx(72e9)
    with pytest.raises(blocks.MeasurementError, match="vcm"):
        blocks.sensitivity(base, moved, 0.0, "vcm")


def test_pull_noise_reads_white_and_flicker(tmp_path):
    for name in ("tail", "vcm"):
        (tmp_path / f"{name}_noise.txt").write_text(read(f"blocks_{name}_noise.txt"))
    found = blocks.pull_noise(tmp_path)
    assert found["tail_noise_white_a2_hz"] == pytest.approx(1.6e-21, rel=1e-3)
    assert found["tail_noise_flicker_a2"] == pytest.approx(1.6e-21 * 2e5, rel=1e-3)
    assert found["vcm_noise_white_v2_hz"] == pytest.approx(4e-15, rel=1e-3)
    assert found["vcm_noise_flicker_v2"] == pytest.approx(4e-15 * 3e4, rel=1e-3)


@pytest.mark.parametrize("tail, vcm", [(None, "blocks_vcm_noise.txt"),
                                       ("blocks_tail_noise.txt", None),
                                       ("blocks_spectrum_garbled.txt", "blocks_vcm_noise.txt"),
                                       ("blocks_tail_noise_truncated.txt", "blocks_vcm_noise.txt")])
def test_pull_noise_fails_on_a_missing_or_garbled_spectrum(tmp_path, tail, vcm):
    for name, case in (("tail", tail), ("vcm", vcm)):
        if case:
            (tmp_path / f"{name}_noise.txt").write_text(read(case))
    with pytest.raises(blocks.MeasurementError):
        blocks.pull_noise(tmp_path)


def test_fitted_density_needs_the_jitter_band():
    frequency = np.logspace(7, 9, 20)
    with pytest.raises(blocks.MeasurementError, match="jitter band"):
        blocks.fitted_density(frequency, np.full(20, 1e-20))


def test_fitted_density_is_raised_over_a_pole():
    # a white source behind a 1 MHz pole fits neither white nor flicker: the fit covers it
    frequency = np.logspace(3, 9, 61)
    density = 1e-15 / (1 + (frequency / 1e6) ** 2) + 1e-17
    white, flicker, rise, excess = blocks.fitted_density(frequency, density)
    inside = (frequency >= blocks.PULL_FIT_RANGE[0]) & (frequency <= blocks.PULL_FIT_RANGE[1])
    assert np.all(white + flicker / frequency[inside] >= density[inside] * (1 - 1e-9))
    assert rise > 0 and excess > 0
    # a white and flicker source is fitted as it is
    white, flicker, rise, excess = blocks.fitted_density(frequency, 3e-21 + 3e-16 / frequency)
    assert white == pytest.approx(3e-21, rel=1e-6) and flicker == pytest.approx(3e-16, rel=1e-6)
    assert rise == pytest.approx(0, abs=1e-6) and excess == pytest.approx(0, abs=1e-6)


def test_fit_error_below_the_fit_band():
    frequency = np.logspace(3, 9, 61)
    density = 4e-21 + 4e-16 / frequency
    assert blocks.fit_error_db(frequency, density, 4e-21, 4e-16, 1e4) == pytest.approx(0, abs=1e-6)
    # a fit that leaves out the flicker sits 10.4 dB low at 10 kHz
    assert blocks.fit_error_db(frequency, density, 4e-21, 0.0, 1e4) == pytest.approx(
        -10 * np.log10(11), abs=1e-3)


def test_fitted_density_of_a_source_falling_faster_than_flicker():
    # beyond an RC pole a least-squares white level would turn negative: it is held at zero
    frequency = np.logspace(3, 9, 61)
    density = 1e-14 / (1 + (frequency / 2e5) ** 2)
    white, flicker, rise, excess = blocks.fitted_density(frequency, density)
    assert white == 0.0 and flicker > 0
    inside = (frequency >= blocks.PULL_FIT_RANGE[0]) & (frequency <= blocks.PULL_FIT_RANGE[1])
    assert np.all(flicker / frequency[inside] >= density[inside] * (1 - 1e-9))


def test_direct_phase_noise_of_a_white_tail():
    frequency = np.logspace(3, 9, 61)
    density = np.full(61, 0.68e-9 ** 2)
    assert blocks.direct_phase_noise(-72e9, frequency, density, 1e6) == pytest.approx(-89.2,
                                                                                      abs=0.1)


# proportional units and the path's flicker

def unit_readings(band, fine, drops, top=3.2e9):
    levels = top - np.concatenate(([0.0], np.cumsum(drops)))
    return {blocks.dco.Code(band, fine, units): level for units, level in enumerate(levels)}


def test_unit_steps_at_the_start_code():
    drops = np.array([17.1, 16.9, 16.8, 16.6, 16.5, 16.3, 16.2, 16.0]) * 1e3
    for order in (drops, drops[::-1]):
        found = blocks.unit_steps(unit_readings(25, 170, order), 25, 170)
        assert found == pytest.approx(order)


def test_unit_steps_refuse_a_missing_or_reversed_unit():
    drops = np.full(8, 16e3)
    readings = unit_readings(25, 170, drops)
    del readings[blocks.dco.Code(25, 170, 6)]
    with pytest.raises(blocks.MeasurementError, match="not measured"):
        blocks.unit_steps(readings, 25, 170)
    drops[3] = -1e3
    with pytest.raises(blocks.MeasurementError, match="does not lower"):
        blocks.unit_steps(unit_readings(25, 170, drops), 25, 170)
    with pytest.raises(blocks.MeasurementError):
        blocks.unit_steps(unit_readings(25, 170, np.full(8, 16e3)), 25, 171)


PATH_FREQUENCY = np.geomspace(10e3, 100e9, 141)


def test_path_split_recovers_white_and_flicker():
    white, flicker = 2e-15, 4e-8
    density = white + flicker / PATH_FREQUENCY
    total = 7e-6
    split = blocks.path_split(PATH_FREQUENCY, density, total)
    low = flicker * math.log(50e6 / 10e3)
    assert split.flicker_v2 == pytest.approx(flicker, rel=1e-3)
    assert split.white_v2 == pytest.approx(total - low, rel=1e-3)
    assert split.flicker_share == pytest.approx(low / (low + white * (50e6 - 10e3)), rel=0.02)


def test_path_split_of_a_white_path_keeps_it_white():
    density = np.full(PATH_FREQUENCY.size, 3e-15)
    split = blocks.path_split(PATH_FREQUENCY, density, 1e-5)
    assert split.flicker_v2 == pytest.approx(0.0, abs=1e-12)
    assert split.white_v2 == pytest.approx(1e-5)
    assert split.flicker_share == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", [
    lambda f, d, t: (f[40:], d[40:], t),                       # starts above 10 kHz
    lambda f, d, t: (f[:40], d[:40], t),                       # stops below 50 MHz
    lambda f, d, t: (f, np.where(f > 1e6, -d, d), t),          # a negative density
    lambda f, d, t: (f, np.where(f > 1e6, np.nan, d), t),
    lambda f, d, t: (f, d, 1e-9),                              # a total below the flicker
    lambda f, d, t: (f, d[:-1], t),
])
def test_path_split_refuses_a_bad_spectrum(change):
    density = 2e-15 + 4e-8 / PATH_FREQUENCY
    with pytest.raises(blocks.MeasurementError):
        blocks.path_split(*change(PATH_FREQUENCY, density, 7e-6))


def test_path_spectrum_file_is_read(tmp_path):
    path = tmp_path / "reference_noise.txt"
    density = np.sqrt(2e-15 + 4e-8 / PATH_FREQUENCY)
    np.savetxt(path, np.column_stack([PATH_FREQUENCY, density]))
    frequency, read = blocks.read_spectrum(path)
    split = blocks.path_split(frequency, read ** 2, 7e-6)
    assert split.flicker_v2 == pytest.approx(4e-8, rel=1e-3)
    with pytest.raises(blocks.MeasurementError):
        blocks.read_spectrum(CASES / "blocks_spectrum_garbled.txt")


def test_drift_cancels_between_the_rising_and_the_falling_unit_runs():
    drops = np.array([17.1, 16.9, 16.8, 16.6, 16.5, 16.3, 16.2, 16.0]) * 1e3
    true = unit_readings(25, 170, drops)
    codes = blocks.unit_codes(25, 170)
    # a drift larger than the unit, as at ff_cold, turns every falling step over
    for drift in (3e3, 18e3):
        rising = {code: true[code] - drift * index for index, code in enumerate(codes)}
        falling = {code: true[code] - drift * index for index, code in enumerate(codes[::-1])}
        up = blocks.unit_steps(rising, 25, 170, falling=False)
        down = blocks.unit_steps(falling, 25, 170, falling=False)
        assert up == pytest.approx(drops + drift)
        assert down == pytest.approx(drops - drift)
        assert (up + down) / 2 == pytest.approx(drops)
    with pytest.raises(blocks.MeasurementError, match="does not lower"):
        blocks.unit_steps(falling, 25, 170)


def test_unit_lead_in_never_repeats_a_unit_code():
    for start in (90, 127, 128, 129, 200):
        assert blocks.units_lead_in(25, start) not in blocks.unit_codes(25, start)


def test_the_kick_update_and_repeat_decks_build(monkeypatch):
    # every deck text is formed from names of the loop bench, so a name that moved fails here
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    start, toggled = blocks.kick_sequence(25)
    lines = list(dict.fromkeys(toggled))
    update = blocks.update_deck(start, lines)
    kicks, _ = blocks.kick_deck(start, toggled, 6.2e-12)
    repeat, _ = blocks.repeat_deck(start, 6.2e-12, 45e-12)
    assert "cd0" in update and "pd7" in update and "cd0" in repeat
