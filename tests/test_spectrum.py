import math

import numpy as np
import pytest

from model.spectrum import integrated_jitter, spur_dbc, three_db, transfer

PERIOD = 10e-9
CYCLES = np.arange(1 << 17)


def test_jitter_of_a_tone_inside_and_outside_the_band():
    inside = 0.3e-12 * np.sin(2 * math.pi * 5.01e6 * PERIOD * CYCLES)
    assert integrated_jitter(inside, PERIOD, 10e3, 50e6) == pytest.approx(0.3e-12 / math.sqrt(2),
                                                                          rel=0.01, abs=0)
    outside = 0.3e-12 * np.sin(2 * math.pi * 2e3 * PERIOD * CYCLES)
    assert integrated_jitter(outside, PERIOD, 10e3, 50e6) < 0.01e-12


def test_jitter_of_white_noise_takes_its_share_of_the_band():
    noise = np.random.default_rng(2).normal(0.0, 1e-12, CYCLES.size)
    assert integrated_jitter(noise, PERIOD, 10e3, 50e6) == pytest.approx(1e-12, rel=0.01, abs=0)
    assert integrated_jitter(noise, PERIOD, 10e3, 25e6) == pytest.approx(math.sqrt(0.5) * 1e-12,
                                                                         rel=0.01, abs=0)


@pytest.mark.parametrize("record, low, high", [
    (np.zeros(1000), 10e3, 50e6), (np.full(1 << 15, np.nan), 10e3, 50e6),
    (np.zeros(1 << 15), 10e3, 60e6), (np.zeros(1 << 15), 60e3, 50e3)])
def test_jitter_fails_on_bad_input(record, low, high):
    with pytest.raises(ValueError):
        integrated_jitter(record, PERIOD, low, high)


def test_spur_of_narrow_band_fm():
    # FM at 100 MHz with 2 MHz peak deviation: beta 0.02, each sideband beta / 2
    carrier = 3.2e9
    times = np.arange(64 * 200) * PERIOD / 64
    deviation = 2e6
    edge_time = -deviation / (2 * math.pi * 1e8 * carrier) * np.sin(2 * math.pi * 1e8 * times)
    assert spur_dbc(times, edge_time, 1e8, carrier) == pytest.approx(20 * math.log10(0.01),
                                                                     abs=0.001)
    # the same modulation at 50 MHz has no line at 100 MHz
    half = -deviation / (math.pi * 1e8 * carrier) * np.sin(math.pi * 1e8 * times)
    assert spur_dbc(times, half, 1e8, carrier) < -200
    assert spur_dbc(times, half, 5e7, carrier) == pytest.approx(20 * math.log10(0.02), abs=0.001)


def test_spur_fails_on_part_of_a_period():
    times = np.arange(64 * 10 + 5) * PERIOD / 64
    with pytest.raises(ValueError):
        spur_dbc(times, np.zeros(times.size), 1e8, 3.2e9)
    uneven = times[:640].copy()
    uneven[100] += PERIOD / 640
    with pytest.raises(ValueError):
        spur_dbc(uneven, np.zeros(640), 1e8, 3.2e9)


def test_transfer_of_a_known_gain_and_delay():
    stimulus = np.sin(2 * math.pi * 3e6 * PERIOD * CYCLES[:4096])
    output = 0.5 * np.sin(2 * math.pi * 3e6 * PERIOD * (CYCLES[:4096] - 2))
    ratio = transfer(output, stimulus, 3e6, PERIOD)
    assert abs(ratio) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(ratio) == pytest.approx(-2 * math.pi * 3e6 * 2 * PERIOD, abs=1e-3)
    with pytest.raises(ValueError):
        transfer(output, np.zeros(4096), 3e6, PERIOD)


def test_three_db_of_a_first_order_low_pass():
    frequency = np.geomspace(1e5, 1e8, 200)
    magnitude = 1 / np.sqrt(1 + (frequency / 4e6) ** 2)
    assert three_db(frequency, magnitude) == pytest.approx(4e6, rel=1e-3)

    # the first crossing counts, after a peak
    coarse = np.array([1e6, 2e6, 3e6, 6e6, 12e6])
    assert three_db(coarse, [1.0, 1.9, 0.9, 0.5, 0.2]) == pytest.approx(
        3e6 * 2 ** ((20 * math.log10(0.9) + 3.0103) / (20 * math.log10(0.9)
                                                       - 20 * math.log10(0.5))), rel=1e-3)


@pytest.mark.parametrize("frequency, magnitude", [
    ([1e6, 2e6], [0.5, 0.3]), ([1e6, 2e6], [1.0, 0.9]), ([2e6, 1e6], [1.0, 0.5]),
    ([1e6, 2e6], [1.0, 0.0]), ([1e6], [1.0]), ([1e6, 2e6], [1.0, np.nan])])
def test_three_db_fails_without_a_crossing(frequency, magnitude):
    with pytest.raises(ValueError):
        three_db(frequency, magnitude)
