from pathlib import Path

import numpy as np
import pytest

import dco
from dco import Code, MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
STEP = dco.STEP


def warp(frequency, step=STEP):
    return np.arctan(np.pi * frequency * step) / (np.pi * step)


def tank(frequency, duration, step=STEP, chirp=0.0):
    """v(outp) and v(outn) of a distorted tank on the bench's own time grid, with a slow
    common-mode drift and a small differential offset."""
    time = np.arange(int(round(duration / step)) + 1) * step
    phase = 2 * np.pi * (frequency * time + chirp * np.clip(time - duration / 2, 0, None))
    differential = (1.6 * np.sin(phase) + 0.05 * np.sin(2 * phase + 0.4)
                    + 0.12 * np.sin(3 * phase + 0.7) + 0.03 * np.sin(5 * phase - 1.1)
                    + 0.004)
    common = 1.1 + 0.08 * time / duration + 0.02 * np.sin(2 * np.pi * 7e6 * time)
    return time, common + differential / 2, common - differential / 2


def write_wave(path, time, outp, outn):
    rows = [" time                   v(outp)                v(outn)               "]
    rows += [f" {t:.15e} {p:.15e} {n:.15e} " for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(rows) + "\n")
    return path


# known frequency

@pytest.mark.parametrize("frequency", [2.83e9, 3.2e9, 1 / (46 * STEP) + 3e6, 1 / (46 * STEP), 3.52e9])
def test_distorted_tank_reads_within_a_kilohertz(tmp_path, frequency):
    path = write_wave(tmp_path / "wave.txt", *tank(frequency, 12e-9))
    time, value = dco.read_wave(path)
    reading = dco.window_reading(time, value, 1e-9, 11e-9)

    # a factor of 2 or one cycle more or less over the window would be megahertz away
    assert warp(reading.frequency) == pytest.approx(frequency, abs=1e3)
    assert reading.frequency == pytest.approx(dco.unwarp(frequency), abs=1.1e3)
    assert abs(reading.halves) < dco.AGREEMENT_HZ
    assert reading.steps_per_cycle == pytest.approx(1 / (frequency * STEP), abs=1e-5)


def test_straight_line_crossings_would_miss_by_more():
    time, outp, outn = tank(1 / (46 * STEP) + 3e6, 12e-9)
    value = outp - outn
    inside = (time > 1e-9) & (time < 11e-9)
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    rising = rising[inside[rising]]
    linear = time[rising] - value[rising] * STEP / (value[rising + 1] - value[rising])
    slope = np.polyfit(np.arange(linear.size), linear, 1)[0]
    cubic, direction = dco.zero_crossings(time[inside], value[inside])
    period, _ = dco.fit_period(cubic, direction)
    assert abs(1 / slope - (1 / (46 * STEP) + 3e6)) > 5 * abs(1 / period - (1 / (46 * STEP) + 3e6))


def test_halves_show_a_frequency_that_rises_during_the_window(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *tank(3.2e9, 12e-9, chirp=100e3))
    reading = dco.window_reading(*dco.read_wave(path), 0.0, 12e-9)
    assert reading.halves == pytest.approx(-100e3, abs=5e3)
    falling = write_wave(tmp_path / "falling.txt", *tank(3.2e9, 12e-9, chirp=-100e3))
    assert dco.window_reading(*dco.read_wave(falling), 0.0, 12e-9).halves == pytest.approx(100e3, abs=5e3)


def test_crossings_alternate_and_sit_half_a_period_apart():
    time, outp, outn = tank(3.1e9, 5e-9)
    crossings, direction = dco.zero_crossings(time, outp - outn)
    assert np.all(direction[1:] == -direction[:-1])
    assert np.diff(crossings).mean() == pytest.approx(0.5 / 3.1e9, rel=1e-3)


# miscounted cycles

def test_a_missing_crossing_is_refused():
    time, outp, outn = tank(3.2e9, 8e-9)
    crossings, direction = dco.zero_crossings(time, outp - outn)
    with pytest.raises(MeasurementError):
        dco.fit_period(np.delete(crossings, [20, 21]), np.delete(direction, [20, 21]))
    with pytest.raises(MeasurementError):
        dco.fit_period(np.delete(crossings, 20), np.delete(direction, 20))


def test_a_doubled_crossing_is_refused():
    time, outp, outn = tank(3.2e9, 8e-9)
    crossings, direction = dco.zero_crossings(time, outp - outn)
    doubled = np.insert(crossings, [21, 21], [crossings[20] + 20e-12, crossings[20] + 40e-12])
    with pytest.raises(MeasurementError):
        dco.fit_period(doubled, np.insert(direction, [21, 21], [-direction[20], direction[20]]))


def test_too_few_cycles_are_refused():
    time, outp, outn = tank(3.2e9, 2e-9)
    crossings, direction = dco.zero_crossings(time, outp - outn)
    with pytest.raises(MeasurementError):
        dco.fit_period(crossings, direction)


# bad records

@pytest.mark.parametrize("name", ["dco_wave_garbled.txt", "dco_wave_truncated.txt", "dco_missing.txt"])
def test_garbled_truncated_or_missing_record_fails(name):
    with pytest.raises(MeasurementError):
        dco.read_wave(CASES / name)


def test_record_that_ends_before_its_window_fails():
    time, value = dco.read_wave(CASES / "dco_wave_short.txt")
    assert time.size == 160
    with pytest.raises(MeasurementError):
        dco.window_reading(time, value, 0.2e-9, 2e-9)


def test_one_vector_record_fails(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(outp)\n" + "".join(f" {k * 1e-12:.6e} {np.sin(k):.6e}\n" for k in range(50)))
    with pytest.raises(MeasurementError):
        dco.read_wave(path)


def test_a_shortened_step_inside_the_window_fails(tmp_path):
    time, outp, outn = tank(3.2e9, 12e-9)
    time = time.copy()
    time[800:] -= 0.5 * STEP
    time = np.delete(time, 801)
    path = write_wave(tmp_path / "cut.txt", time, np.delete(outp, 801), np.delete(outn, 801))
    with pytest.raises(MeasurementError):
        dco.window_reading(*dco.read_wave(path), 1e-9, 11e-9)


def test_a_tank_that_does_not_run_fails(tmp_path):
    time, outp, outn = tank(3.2e9, 12e-9)
    small = 1.1 + (outp - outn) * 0.05
    path = write_wave(tmp_path / "dead.txt", time, small, np.full_like(small, 1.1))
    with pytest.raises(MeasurementError):
        dco.window_reading(*dco.read_wave(path), 1e-9, 11e-9)


# time grid

def test_steps_per_cycle_undoes_the_warping():
    assert dco.steps_per_cycle(dco.unwarp(1 / (46 * STEP))) == pytest.approx(46.0, abs=1e-9)
    assert dco.grid_distance(dco.unwarp(1 / (46.3 * STEP))) == pytest.approx(0.3, abs=1e-9)
    assert dco.grid_distance(dco.unwarp(1 / (45.8 * STEP))) == pytest.approx(0.2, abs=1e-9)


def test_centred_step_puts_a_band_between_whole_numbers():
    band = dco.unwarp(1 / (np.array([45.95, 46.15]) * STEP))
    step = dco.centred_step(band)
    counts = dco.steps_per_cycle(band, step)
    assert counts.mean() - np.floor(counts.mean()) == pytest.approx(0.5, abs=0.01)
    assert abs(step / STEP - 1) < 0.012
    assert np.all(dco.grid_distance(band, step) > 0.35)


def test_band_step_keeps_the_bench_step_where_the_band_is_clear():
    clear = dco.unwarp(1 / (np.array([46.3, 46.6]) * STEP))
    assert dco.band_step(clear[0], clear[1]) == STEP
    near = dco.unwarp(1 / (np.array([45.9, 46.15]) * STEP))
    assert dco.band_step(near[0], near[1]) != STEP


def test_off_grid_picks_groups_with_any_code_near_the_grid():
    found = {Code(0, 0): dco.unwarp(1 / (45.5 * STEP)),
             Code(1, 0): dco.unwarp(1 / (46.05 * STEP)), Code(0, 255): dco.unwarp(1 / (46.3 * STEP)),
             Code(2, 0): dco.unwarp(1 / (46.4 * STEP)), Code(1, 255): dco.unwarp(1 / (46.97 * STEP))}
    groups = [(Code(0, 0),), (Code(1, 0), Code(0, 255)), (Code(2, 0), Code(1, 255))]
    assert dco.off_grid(found, groups) == groups[1:]
    assert dco.off_grid(found, groups[::-1]) == groups[1:][::-1]
    step = dco.shifted_step([found[code] for group in groups[1:] for code in group])
    assert all(dco.grid_distance(found[code], step) >= dco.GRID_GUARD
               for group in groups[1:] for code in group)


# run plan

def test_runs_break_at_band_changes_and_wait_longer_after_large_jumps():
    window = dco.Window(10e-9, 8e-9, 25e-9)
    runs = dco.schedule([Code(0, 63), Code(0, 64), Code(0, 127), Code(1, 0), Code(1, 1)], window)
    assert [len(run) for run in runs] == [3, 2]
    assert runs[0][0].begin == pytest.approx(dco.WARM_UP)
    assert runs[1][0].begin == pytest.approx(window.start)
    small = runs[0][1].begin - runs[0][1].change
    large = runs[0][2].begin - runs[0][2].change
    assert large - small == pytest.approx(dco.FINE_TAU * (np.log(64) - np.log(2)))
    for run in runs:
        for slot, following in zip(run, run[1:]):
            assert following.change == pytest.approx(slot.end + dco.GAP)
    assert dco.schedule([Code(0, 63), Code(1, 0)], window, settle_bands=True)[1][0].begin == dco.WARM_UP


def test_unused_slots_change_after_the_run_stops():
    window = dco.Window(10e-9, 8e-9, 25e-9)
    runs = dco.schedule([Code(3, 0), Code(3, 255), Code(3, 254), Code(4, 0)], window)
    values = dco.run_parameters(runs[1], 3)
    assert values["t_1"] > runs[1][-1].end and values["t_2"] > values["t_1"]
    assert values["v_c2_2"] == 1 and values["v_f7_2"] == 0
    deck = dco.deck("plan", runs)
    assert deck.count("\ntran ") == 2 and "alterparam t_1=" in deck


def test_overlap_groups_hold_every_band_end_once():
    groups = dco.overlap_groups()
    codes = [code for group in groups for code in group]
    assert len(codes) == 2 * dco.BANDS and len(set(codes)) == 2 * dco.BANDS
    assert (Code(32, 0), Code(31, 255)) in groups


def test_presets_are_kept_for_the_last_code_of_each_run():
    window = dco.Window(10e-9, 8e-9, 25e-9)
    runs = dco.schedule([Code(5, 0), Code(5, 1), Code(6, 0)], window)
    log = ("presets 0 1.104 0.391 2.9 3.3 0.05\n"
           "presets 1 0.0 0.0 0.0 0.0 0.05\n"
           "presets 1 1.1 0.4 garbled 3.3 0.05\n"
           "presets 7 1.1 0.4 2.9 3.3 0.05\n")
    dco.PRESETS.clear()
    dco.read_presets(log, runs)
    assert set(dco.PRESETS) == {Code(5, 1)}
    assert dco.PRESETS[Code(5, 1)] == pytest.approx((1.104, 0.391, 0.05 * 3.3 / 2.9))
    assert dco.known_presets(Code(5, 1, 0)) == dco.PRESETS[Code(5, 1)]
    assert dco.known_presets(Code(5, 0)) is None
    assert dco.schedule([Code(5, 1, 0)], window, known={Code(5, 1, 0)})[0][0].begin == window.start
    dco.PRESETS.clear()


def test_agreement_takes_the_largest_difference_of_either_sign():
    readings = [dco.Reading(3.2e9, 1.5e3, 0.0, 50.0), dco.Reading(3.2e9, -4.0e3, 0.0, 50.0)]
    assert dco.agreement(readings) == 4.0e3
    assert dco.agreement(readings[::-1]) == 4.0e3
    with pytest.raises(MeasurementError):
        dco.agreement([])
