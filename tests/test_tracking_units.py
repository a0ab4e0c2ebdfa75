import math

import numpy as np
import pytest
from scipy.signal import welch

from model import blocks
from model.loop import (REFERENCE, LinearLoop, centre_steps, parameters, path_record,
                        units_per_lsb, weights_dco)
from model.tuning import fine_curve

LSB = 76e3
WEIGHTS = LSB * 2.0 ** np.arange(8)
UNITS = np.array([17.0, 16.8, 16.6, 16.4, 16.2, 16.0, 15.8, 15.6]) * 1e3


# units per lsb

@pytest.mark.parametrize("lsb, unit, expected", [
    (61e3, 17e3, 4),      # ratio 3.59: three units climb 51 kHz, under the 61 kHz carry
    (68e3, 17e3, 4),      # ratio 4.00: a fifth centre would climb exactly one step
    (72e3, 17e3, 4),      # ratio 4.24: inside the quarter-unit guard
    (73.1e3, 17e3, 5),    # ratio 4.30: clear of the guard
    (40e3, 17e3, 3),      # ratio 2.35: two units climb 34 kHz
    (10e3, 17e3, 1),      # a unit larger than the step still leaves one centre
    (200e3, 10e3, 7),     # the top centre of a β of 1
])
def test_units_per_lsb(lsb, unit, expected):
    assert units_per_lsb(lsb, unit) == expected


def test_units_per_lsb_keeps_the_worst_carry_falling():
    for ratio in np.linspace(1.3, 7.9, 67):
        count = units_per_lsb(ratio * 1e4, 1e4)
        assert (count - 1) * 1e4 < ratio * 1e4
        if count < 7:
            assert count * 1e4 >= (ratio - 0.25) * 1e4


def test_units_per_lsb_room_for_beta():
    assert units_per_lsb(200e3, 10e3, beta_trk=2) == 5


@pytest.mark.parametrize("lsb, unit", [(0.0, 1e4), (7e4, -1e4), (math.nan, 1e4), (7e4, math.inf)])
def test_units_per_lsb_refuses_bad_input(lsb, unit):
    with pytest.raises(ValueError):
        units_per_lsb(lsb, unit)


# the unit at each centre

def test_centre_steps_are_the_mean_of_the_units_either_side():
    centres, steps = centre_steps(UNITS)
    assert centres.tolist() == [1, 2, 3, 4, 5, 6, 7]
    assert steps == pytest.approx((UNITS[:-1] + UNITS[1:]) / 2)
    centres, steps = centre_steps(UNITS, beta_trk=2)
    assert centres.tolist() == [2, 3, 4, 5, 6]
    assert steps[0] == pytest.approx(UNITS[:4].mean())


@pytest.mark.parametrize("units", [UNITS[:7], np.append(UNITS[:7], -1.0),
                                   np.append(UNITS[:7], math.nan)])
def test_centre_steps_refuse_bad_units(units):
    with pytest.raises(ValueError):
        centre_steps(units)


def test_weights_dco_takes_each_unit():
    dco = weights_dco(3.21e9, WEIGHTS, 16.3e3, units_zero=4, unit_steps=UNITS)
    curve = fine_curve(3.21e9, WEIGHTS)
    assert dco(10, 4) == pytest.approx(curve[10])
    assert dco(10, 5) == pytest.approx(curve[10] - UNITS[4])
    assert dco(10, 0) == pytest.approx(curve[10] + UNITS[:4].sum())
    assert dco(10, 8) == pytest.approx(curve[10] - UNITS[4:].sum())
    same = weights_dco(3.21e9, WEIGHTS, 16.3e3, units_zero=4)
    assert same(10, 7) == pytest.approx(curve[10] - 3 * 16.3e3)


@pytest.mark.parametrize("units", [UNITS[:7], np.append(UNITS[:7], 0.0)])
def test_weights_dco_refuses_bad_units(units):
    with pytest.raises(ValueError):
        weights_dco(3.21e9, WEIGHTS, 16.3e3, unit_steps=units)


def test_unit_ratio_reads_the_smallest_step_near_the_start_and_the_largest_unit():
    curve = fine_curve(3.21e9, WEIGHTS)
    curve[165:] += 20e3          # the 164 to 165 step shrinks to 56 kHz
    curve[141:] += 30e3          # 46 kHz at 140 to 141, more than 8 codes below the start
    for units in (UNITS, UNITS[::-1]):
        found = blocks.unit_ratio(curve, units, 160)
        assert found.lsb_min_hz == pytest.approx(56e3)
        assert found.unit_max_hz == pytest.approx(17e3)
        assert found.ratio == pytest.approx(56 / 17)
        assert found.units_per_lsb == 4
    assert blocks.unit_ratio(curve, UNITS, 145).lsb_min_hz == pytest.approx(46e3)
    # a step outside the clamp is never crossed
    curve[12:] += 50e3
    assert blocks.unit_ratio(curve, UNITS, 16).lsb_min_hz == pytest.approx(LSB)
    with pytest.raises(ValueError):
        blocks.unit_ratio(curve[:255], UNITS, 160)
    rising = fine_curve(3.21e9, WEIGHTS)
    rising[163:] += 90e3
    with pytest.raises(ValueError, match="rises"):
        blocks.unit_ratio(rising, UNITS, 160)


def test_margins_of_the_window():
    low, high = blocks.margins(2.5e6, 6.4e6)
    assert low == pytest.approx(25.0)
    assert high == pytest.approx(25.0)
    low, high = blocks.margins(1.8e6, 8.8e6)
    assert low < 0 and high < 0


def test_centred_block_puts_the_target_on_the_centre():
    block = blocks.read_parameters(blocks_synthetic())
    model = blocks.model_of(block, 1)
    for units in (1, 4, 7):
        placed = blocks.model_of(blocks.centred(block, model, units), 1)
        code = placed.values["manual_fine"]
        assert placed.dco(code, units) == pytest.approx(blocks.TARGET, abs=1.0)


def blocks_synthetic():
    from pathlib import Path
    return Path(__file__).parent / "cases" / "blocks_synthetic_tt.json"


# path flicker

def test_path_record_carries_its_flicker():
    flicker = 2e-28
    values = dict(fine_step=74e3, unit_step=16e3, balance=42e-12, sigma=0.0, start_error=0.0,
                  path_flicker=flicker, seed=5)
    record = path_record(parameters(**values), 1 << 18)
    frequency, density = welch(record, fs=1 / REFERENCE, nperseg=1 << 14)
    for offset in (3e4, 3e5, 3e6):
        band = (frequency > offset / 1.5) & (frequency < offset * 1.5)
        assert np.mean(density[band] * frequency[band]) == pytest.approx(flicker, rel=0.25)
    white = path_record(parameters(**{**values, "path_flicker": 0.0, "path_sigma": 0.1e-12}),
                        1 << 16)
    assert np.std(white) == pytest.approx(0.1e-12, rel=0.02)
    both = path_record(parameters(**{**values, "path_sigma": 0.1e-12}), 1 << 16)
    assert np.var(both) > np.var(white)


def test_path_flicker_refuses_a_negative_density():
    with pytest.raises(ValueError, match="path_flicker"):
        parameters(fine_step=74e3, unit_step=16e3, balance=42e-12, sigma=0.0, start_error=0.0,
                   path_flicker=-1e-28)


def test_linear_loop_passes_the_path_flicker_inside_its_band():
    """Far inside the loop's band |H| is 1, so the output carries the path's own density, and
    flicker of the same power as a white path raises the in-band output."""
    plain = LinearLoop(16e3, 76e3, 5, 0.02, 0.3e-12)
    flicker = 1e-27
    flickering = LinearLoop(16e3, 76e3, 5, 0.02, 0.3e-12, path_flicker=flicker)
    gain = plain.gain()
    frequency = np.array([1e4, 3e4])
    added = (flickering.contributions(frequency, gain)["white"]
             - plain.contributions(frequency, gain)["white"])
    assert added == pytest.approx(flicker / frequency, rel=0.02)

    variance = flicker * math.log(0.5 / REFERENCE / 1e4)
    white = LinearLoop(16e3, 76e3, 5, 0.02, 0.3e-12, path_sigma=math.sqrt(variance))
    assert flickering.jitter(1e4, 50e6) > white.jitter(1e4, 50e6)
    # the loop tracks the flicker out of the detector, so its gain stays above the white path's
    assert flickering.gain() > white.gain()


def test_peaking_of_the_linear_loop():
    slow = LinearLoop(8e3, 76e3, 7, 0.02, 0.3e-12)
    fast = LinearLoop(24e3, 76e3, 4, 0.02, 0.3e-12)
    assert 0 <= slow.peaking_db() < fast.peaking_db()


def test_warm_start_writes_units_per_lsb():
    from model.filter import GEAR_TRK
    from model.loop import warm_start_writes
    values = dict(fine_step=74e3, unit_step=16e3, balance=42e-12, sigma=0.0, start_error=0.0)
    for count in (0, 4, 7):
        words = dict(warm_start_writes(parameters(**values, units_per_lsb=count, beta_trk=1)))
        assert words[GEAR_TRK] >> 7 & 15 == count
        assert words[GEAR_TRK] >> 4 & 7 == 1


def test_command_line_sets_units_per_lsb(monkeypatch, capsys):
    def zeros(kind):
        return kind(*[0.0] * len(kind._fields))

    monkeypatch.setattr(blocks, "noise_figures", lambda block, seed: zeros(blocks.NoiseFigures))
    monkeypatch.setattr(blocks, "figures", lambda block, seed: zeros(blocks.Figures))
    monkeypatch.setattr(blocks, "transfer_figures",
                        lambda block, seed: zeros(blocks.TransferFigures))
    path = str(blocks_synthetic())
    try:
        assert blocks.main([path, "--units-per-lsb", "3"]) == 0
        assert "units_per_lsb = 3" in capsys.readouterr().out
        assert blocks.main([path]) == 0
        assert "units_per_lsb = 6" in capsys.readouterr().out
    finally:
        blocks.SETTINGS["units_per_lsb"] = None
    with pytest.raises(SystemExit):
        blocks.main([path, "--units-per-lsb", "9"])
    blocks.SETTINGS["units_per_lsb"] = None
