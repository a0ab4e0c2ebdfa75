import dataclasses
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.loop import DIVIDE, REFERENCE, TARGET, divided_edge
from model.plant import UPDATE_DELAY, Codes, Plant, bias_error, dco_parameters, load

CASES = Path(__file__).parent / "cases"
TT = CASES / "logic_plant_tt.json"


def values():
    return json.loads(TT.read_text())


def at_target(band, fine, units):
    """The tt set moved so that band, fine and units give exactly 3.2 GHz."""
    dco = load(TT)
    offset = TARGET - dco.frequency(band, fine, units)
    return dataclasses.replace(dco, band_frequency=dco.band_frequency + offset,
                               fine_zero=dco.fine_zero + offset)


def running(band, fine, units=1, divider=True):
    return Codes(band, fine, units, divider, True, True)


def started(dco, codes, **options):
    """Plant with no bias or start delay, codes applied after reference edge 0."""
    plant = Plant(dco, bias_settle=0.0, dco_start=0.0, **options)
    plant.apply(UPDATE_DELAY, codes)
    return plant


# tuning law

def test_fine_curve_and_unit_in_the_lock_band():
    dco = load(TT)
    band, weights = dco.band, dco.fine_weights
    assert dco.frequency(band, 128, 0) == pytest.approx(dco.band_frequency[band], abs=1e-3)
    assert dco.frequency(band, 0, 0) - dco.frequency(band, 1, 0) == pytest.approx(weights[0])
    assert dco.frequency(band, 127, 0) - dco.frequency(band, 128, 0) == pytest.approx(
        weights[7] - weights[:7].sum())
    assert dco.frequency(band, 128, 0) - dco.frequency(band, 128, 3) == pytest.approx(
        3 * dco.unit_step)


def test_steps_scale_with_the_cube_of_the_band_frequency():
    dco = load(TT)
    for band in (0, 63):
        scale = (dco.band_frequency[band] / dco.band_frequency[dco.band]) ** 3
        span = dco.frequency(band, 0, 0) - dco.frequency(band, 255, 0)
        assert span == pytest.approx(scale * dco.fine_weights.sum(), rel=1e-12)
        unit = dco.frequency(band, 128, 0) - dco.frequency(band, 128, 1)
        assert unit == pytest.approx(scale * dco.unit_step, rel=1e-9)
    assert 1.25 < dco.fine_step(0) / dco.fine_step(dco.band) < 1.4
    assert 0.7 < dco.fine_step(63) / dco.fine_step(dco.band) < 0.8


def test_higher_band_is_lower_frequency():
    dco = load(TT)
    assert dco.frequency(10, 128, 1) > dco.frequency(11, 128, 1)


# divider and detector

def test_divided_edges_at_target():
    dco = at_target(27, 128, 1)
    plant = started(dco, running(27, 128), start_error=100e-12)
    edges = plant.edges(5 * REFERENCE)
    rises = np.array(plant.rises)

    # the first rise lands start_error past the balance point of the next reference edge
    assert rises[0] == pytest.approx(REFERENCE + dco.balance + 100e-12, abs=1e-15)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, REFERENCE), abs=1e-15)
    assert plant.edge_error(REFERENCE) == pytest.approx(dco.balance + 100e-12, abs=1e-15)

    # d8 rises four times a divided period, once with every div_out rise
    d8_rises = [edge.time for edge in edges if edge.d8 == 1]
    between = [time for time in d8_rises if rises[0] <= time < rises[1]]
    assert len(between) == 4
    assert between[0] == rises[0]
    assert np.diff(between) == pytest.approx(np.full(3, REFERENCE / 4), abs=1e-15)


def test_code_update_inside_a_period_matches_the_loop_model():
    dco = at_target(27, 128, 1)
    plant = started(dco, running(27, 128), start_error=0.0)
    plant.edges(REFERENCE - 1e-9)
    plant.apply(REFERENCE + 0.4e-9, running(27, 120))
    plant.edges(4 * REFERENCE)
    fast = dco.frequency(27, 120, 1)

    first = plant.rises[0]
    expected = divided_edge(first, TARGET, [(REFERENCE + 0.4e-9, fast)])
    assert plant.rises[1] == pytest.approx(expected, abs=1e-16)
    assert plant.rises[2] - plant.rises[1] == pytest.approx(DIVIDE / fast, abs=1e-16)


@pytest.mark.parametrize("offset, decision", [(+2e6, 1), (-2e6, 0)])
def test_detector_sign(offset, decision):
    # A fast DCO brings the divided edge ahead of the reference, which reads early.
    dco = at_target(27, 128, 1)
    dco = dataclasses.replace(dco, band_frequency=dco.band_frequency + offset,
                              fine_zero=dco.fine_zero + offset, sigma=0.0)
    plant = started(dco, running(27, 128), start_error=0.0)
    plant.edges(40 * REFERENCE)
    errors = [plant.edge_error(n * REFERENCE) for n in range(1, 30)]
    assert all(np.sign(np.diff(errors)) == -np.sign(offset))
    assert [plant.decide(n * REFERENCE) for n in range(5, 30)] == [decision] * 25


def test_detector_noise_is_seeded():
    dco = dataclasses.replace(at_target(27, 128, 1), sigma=20e-12)
    decisions = []
    for _ in range(2):
        plant = started(dco, running(27, 128), start_error=0.0, seed=5)
        plant.edges(60 * REFERENCE)
        decisions.append([plant.decide(n * REFERENCE) for n in range(1, 50)])
    assert decisions[0] == decisions[1]
    assert 10 < sum(decisions[0]) < 40


def test_held_divider_reads_early():
    plant = started(load(TT), running(27, 128, divider=False))
    assert plant.edges(10 * REFERENCE) == []
    assert plant.decide(5 * REFERENCE) == 1
    assert math.isnan(plant.edge_error(5 * REFERENCE))


def test_reference_shift_moves_the_detector():
    dco = at_target(27, 128, 1)
    plant = started(dco, running(27, 128), start_error=0.0)
    plant.edges(10 * REFERENCE)
    before = plant.edge_error(5 * REFERENCE)
    plant.shift_reference(1e-9)
    assert plant.edge_error(5 * REFERENCE) == pytest.approx(before - 1e-9, abs=1e-15)


# bias and start

def test_dco_off_until_enabled_and_started():
    dco = load(TT)
    plant = Plant(dco, bias_settle=1e-6, dco_start=0.5e-6)
    plant.apply(0.0, Codes(27, 128, 1, True, True, False))
    assert plant.edges(3e-6) == []
    assert math.isnan(plant.frequency_error(2e-6))

    # DCO enabled at 3 us, with the bias long settled: the first edge after 0.5 us
    plant.apply(3e-6, Codes(27, 128, 1, True, True, True))
    edges = plant.edges(4e-6)
    assert plant.sequence_errors == 0
    assert 3.5e-6 < edges[0].time < 3.5e-6 + 12e-9
    assert plant.frequency_error(3.6e-6) == pytest.approx(dco.frequency(27, 128, 1) - TARGET)


def test_dco_enable_before_bias_is_counted():
    plant = Plant(load(TT), bias_settle=1e-6, dco_start=0.5e-6)
    plant.apply(0.0, Codes(27, 128, 1, False, False, True))
    assert plant.sequence_errors == 1
    plant.apply(1e-6, Codes(27, 128, 1, True, True, True))
    edges = plant.edges(3e-6)
    assert 2.5e-6 < edges[0].time < 2.5e-6 + 12e-9


def test_drift():
    dco = load(TT)
    plant = started(dco, running(27, 128), drift=1e11)
    plant.apply(100e-6 + UPDATE_DELAY, running(27, 128))
    assert (plant.frequency_error(100e-6 + UPDATE_DELAY) - plant.frequency_error(UPDATE_DELAY)
            == pytest.approx(10e6, abs=1e-3))


# start-up error of the tail bias, 12 MHz at the end of a 2.2 us pulse, 75 us after it

BIAS = {"bias_offset": 12e6, "bias_pulse": 2.2e-6, "bias_time_constant": 75e-6}


def bias_errors(enable, times, **options):
    """Frequency errors of the biased plant less those of the same plant without the error."""
    dco = load(TT)
    errors = []
    for values in (options, {}):
        plant = Plant(dco, bias_settle=1e-6, dco_start=0.5e-6, **values)
        plant.apply(0.0, Codes(27, 128, 1, False, True, False))
        plant.apply(enable, Codes(27, 128, 1, False, True, True))
        for time in times:
            plant.apply(time, Codes(27, 128, 1, False, True, True))
        errors.append(np.array([plant.frequency_error(time) for time in times]))
    return errors[0] - errors[1]


def test_bias_error_held_through_the_pulse_then_decaying():
    # DCO enabled at 3 us: it starts at 3.5 us, the pulse ends at 5.2 us
    times = [3.5e-6, 5.2e-6, 5.2e-6 + 75e-6, 5.2e-6 + 150e-6]
    errors = bias_errors(3e-6, times, **BIAS)
    assert errors == pytest.approx([12e6, 12e6, 12e6 / math.e, 12e6 / math.e ** 2], rel=1e-9)


def test_bias_error_counts_from_dco_en():
    assert bias_error(12e6, 2.2e-6, 75e-6, 2.2e-6) == 12e6
    assert bias_error(12e6, 2.2e-6, 75e-6, 77.2e-6) == pytest.approx(12e6 / math.e, rel=1e-12)
    assert bias_error(-3e6, 0.0, 10e-6, 20e-6) == pytest.approx(-3e6 * math.exp(-2), rel=1e-12)

    # a second enable starts a new pulse
    dco = load(TT)
    plant = Plant(dco, bias_settle=1e-6, dco_start=0.5e-6, **BIAS)
    plant.apply(0.0, Codes(27, 128, 1, False, True, True))
    plant.apply(50e-6, Codes(27, 128, 1, False, True, False))
    plant.apply(60e-6, Codes(27, 128, 1, False, True, True))
    plant.apply(61e-6, Codes(27, 128, 1, False, True, True))
    assert plant.frequency_error(61e-6) == pytest.approx(
        dco.frequency(27, 128, 1) - TARGET + 12e6, abs=1e-3)


def test_bias_error_moves_the_divided_edges():
    dco = at_target(27, 128, 1)
    plant = started(dco, running(27, 128), start_error=0.0, bias_offset=2e6, bias_pulse=1e-6)
    plant.edges(20 * REFERENCE)
    assert np.diff(plant.rises[2:10]) == pytest.approx(np.full(7, DIVIDE / (TARGET + 2e6)),
                                                       abs=1e-16)


def test_no_bias_error_leaves_the_plant_unchanged():
    times = [3.5e-6, 5.2e-6, 40e-6]
    assert np.all(bias_errors(3e-6, times, bias_offset=0.0) == 0.0)
    dco = at_target(27, 128, 1)
    plants = [started(dco, running(27, 128), start_error=0.0, **options)
              for options in ({}, {"bias_offset": 0.0, "bias_pulse": 1e-6})]
    for plant in plants:
        plant.edges(20 * REFERENCE)
    assert plants[0].rises == plants[1].rises


@pytest.mark.parametrize("options", [
    {"bias_offset": "12e6"},
    {"bias_offset": True},
    {"bias_offset": math.nan},
    {"bias_pulse": -1e-6},
    {"bias_pulse": None},
    {"bias_time_constant": 0.0},
    {"bias_time_constant": math.inf},
])
def test_bad_bias_error_fails(options):
    with pytest.raises(ValueError):
        Plant(load(TT), **options)


def test_codes_before_the_generated_edges_fail():
    plant = started(load(TT), running(27, 128))
    plant.edges(2 * REFERENCE)
    with pytest.raises(RuntimeError):
        plant.apply(REFERENCE, running(27, 129))


# bad parameter sets

@pytest.mark.parametrize("change", [
    lambda v: v.pop("unit_step_hz"),
    lambda v: v.pop("sigma_s"),
    lambda v: v.update(band_frequency_hz=v["band_frequency_hz"][:63]),
    lambda v: v.update(fine_weights_hz=v["fine_weights_hz"] + [1e3]),
    lambda v: v.update(fine_zero_hz=float("nan")),
    lambda v: v.update(unit_step_hz="8.2e3"),
    lambda v: v.update(unit_step_hz=True),
    lambda v: v.update(unit_step_hz=-8e3),
    lambda v: v.update(band=64),
    lambda v: v.update(band=27.0),
    lambda v: v["band_frequency_hz"].__setitem__(30, v["band_frequency_hz"][29] + 1e6),
    lambda v: v["fine_weights_hz"].__setitem__(3, -505e3),
    lambda v: v.update(fine_zero_hz=v["fine_zero_hz"] + 20e6),
    lambda v: v.update(balance_s=3e-9),
])
def test_bad_parameter_set_fails(change):
    bad = values()
    change(bad)
    with pytest.raises(ValueError):
        dco_parameters(bad)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"band": 27, "band_frequency_hz": [3.2e9,')
    with pytest.raises(ValueError):
        load(garbled)
    with pytest.raises(OSError):
        load(tmp_path / "missing.json")
    with pytest.raises(ValueError):
        dco_parameters([1, 2, 3])


def test_corner_sets_are_the_generator_output():
    spec = importlib.util.spec_from_file_location("corners", CASES / "logic_plant_corners.py")
    corners = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(corners)
    for name, values in corners.sets().items():
        assert json.loads((CASES / f"logic_plant_{name}.json").read_text()) == values


def test_corner_sets_load():
    for corner in ("tt", "ss_hot", "ff_cold", "high", "ss_cold", "tt_cold"):
        dco = load(CASES / f"logic_plant_{corner}.json")
        assert 2.8e9 < dco.band_frequency[-1] < dco.band_frequency[0] < 4e9
