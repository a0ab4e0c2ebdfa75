import json
from pathlib import Path

import numpy as np
import pytest

from model import tuning
from model.tuning import band_overlap, fine_curve, steps

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


# known weights

@pytest.mark.parametrize("name", ["tuning_carry_126.json", "tuning_carry_130.json"])
def test_carry_steps(name):
    case = load(name)
    lsb = case["lsb_hz"]
    curve = fine_curve(case["f_zero_hz"], np.array(case["weights_lsb"]) * lsb)
    found = steps(curve)

    assert curve.size == 256
    assert curve[0] == case["f_zero_hz"]
    assert curve[255] == pytest.approx(case["f_zero_hz"] - case["f_255_lsb"] * lsb, abs=1e-3)
    assert found.largest == pytest.approx(case["largest_lsb"] * lsb, abs=1e-3)
    assert found.largest_code == case["largest_code"]
    assert found.smallest == pytest.approx(case["smallest_lsb"] * lsb, abs=1e-3)
    assert found.smallest_code == case["smallest_code"]


def test_step_depends_on_trailing_ones_only():
    case = load("tuning_carry_126.json")
    lsb = case["lsb_hz"]
    values = steps(fine_curve(case["f_zero_hz"], np.array(case["weights_lsb"]) * lsb)).values / lsb

    assert values.size == 255
    assert values[0] == pytest.approx(1.0)
    assert values[1] == pytest.approx(1.1)
    assert values[63] == pytest.approx(0.1)
    assert values[191] == pytest.approx(0.1)
    assert values[95] == pytest.approx(1.4)
    assert values[254] == pytest.approx(1.0)


def test_single_bit_codes_carry_their_weight():
    weights = np.array([83e3, 160e3, 330e3, 650e3, 1.3e6, 2.6e6, 5.2e6, 10.3e6])
    curve = fine_curve(3.2e9, weights)
    for bit, weight in enumerate(weights):
        assert curve[0] - curve[1 << bit] == pytest.approx(weight, abs=1e-3)


# worst step in both orders

@pytest.mark.parametrize("curve, largest, largest_code, smallest, smallest_code", [
    ([10.0, 9.0, 7.0, 6.5, 5.0], 2.0, 1, 0.5, 2),
    ([10.0, 8.5, 8.0, 6.0, 5.0], 2.0, 2, 0.5, 1),
])
def test_worst_step_in_both_orders(curve, largest, largest_code, smallest, smallest_code):
    found = steps(curve)
    assert (found.largest, found.largest_code) == (largest, largest_code)
    assert (found.smallest, found.smallest_code) == (smallest, smallest_code)


def test_rising_curve_gives_negative_steps():
    found = steps([1.0, 2.0, 4.0])
    assert found.largest == -1.0
    assert found.smallest == -2.0


# band overlap

@pytest.mark.parametrize("key", ["worst_first", "worst_last", "gap"])
def test_band_overlap(key):
    case = load("tuning_overlap.json")[key]
    found = band_overlap(np.array(case["fmax_mhz"]) * 1e6, np.array(case["fmin_mhz"]) * 1e6)
    assert found.percent == pytest.approx(case["percent"], rel=1e-12)
    assert found.band == case["band"]


# garbled inputs

@pytest.mark.parametrize("weights", [
    [1e5] * 7,
    [1e5] * 9,
    [],
    [1e5] * 7 + [np.nan],
    [1e5] * 7 + [np.inf],
    [[1e5] * 8],
])
def test_fine_curve_rejects_bad_weights(weights):
    with pytest.raises(ValueError):
        fine_curve(3.2e9, weights)


@pytest.mark.parametrize("f_zero", [np.nan, 0.0, -3.2e9])
def test_fine_curve_rejects_bad_start(f_zero):
    with pytest.raises(ValueError):
        fine_curve(f_zero, [1e5] * 8)


@pytest.mark.parametrize("curve", [[], [3.2e9], [3.2e9, np.nan, 3.1e9], [[3.2e9, 3.1e9]]])
def test_steps_rejects_bad_curve(curve):
    with pytest.raises(ValueError):
        steps(curve)


@pytest.mark.parametrize("fmax, fmin", [
    ([], []),
    ([3.50e9], [3.48e9]),
    ([3.50e9, 3.49e9], [3.48e9]),
    ([3.50e9, np.nan], [3.48e9, 3.47e9]),
    ([3.50e9, 3.49e9], [3.48e9, 3.49e9]),
    ([3.48e9, 3.49e9], [3.50e9, 3.47e9]),
])
def test_band_overlap_rejects_bad_bands(fmax, fmin):
    with pytest.raises(ValueError):
        band_overlap(fmax, fmin)


def test_carry_codes_cover_every_carry_at_both_ends():
    codes = tuning.carry_codes()
    assert codes[:4] == [0, 1, 3, 7] and 127 in codes and 191 in codes and 254 in codes
    assert len(codes) == 15
    for level in range(tuning.FINE_BITS):
        low = (1 << level) - 1
        assert low in codes
        assert bin(low ^ (low + 1)).count("1") == level + 1


def test_pair_steps_pick_the_worst_in_either_order():
    base = {n: 3.2e9 - 80e3 * n for n in range(256)}
    base[128] = base[127] + 30e3
    base[192] = base[191] - 140e3
    found = tuning.pair_steps({code: base[code] for code in (126, 127, 128, 191, 192)})
    assert found.largest == pytest.approx(140e3) and found.largest_code == 191
    assert found.smallest == pytest.approx(-30e3) and found.smallest_code == 127
    reversed_order = dict(reversed(list({code: base[code] for code in (191, 192, 126, 127, 128)}.items())))
    again = tuning.pair_steps(reversed_order)
    assert (again.largest_code, again.smallest_code) == (191, 127)


def test_pair_steps_refuse_missing_or_garbled_pairs():
    with pytest.raises(ValueError):
        tuning.pair_steps({3: 3.2e9, 7: 3.1e9})
    with pytest.raises(ValueError):
        tuning.pair_steps({3: 3.2e9, 4: float("nan")})


# compressing bank

def series_bank(k):
    linear = 80e3 * 2.0 ** np.arange(8) * np.array([1.0, 1.02, 0.99, 1.0, 1.01, 0.98, 1.0, 1.03])
    codes = np.arange(256)
    summed = ((codes[:, None] >> np.arange(8)) & 1) @ linear
    return 3.21e9 - summed / (1 + k * summed)


def test_compressed_curve_follows_a_series_bank():
    k = 1 / 60e6
    exact = series_bank(k)
    weights = exact[0] - exact[1 << np.arange(8)]
    curve = tuning.compressed_curve(exact[0], weights, exact[255])
    assert np.max(np.abs(curve - exact)) < 1e-3
    assert tuning.compression(weights, exact[0] - exact[255]) == pytest.approx(k, rel=1e-6)

    # the additive curve misses code 127 by far more than the fit does
    additive = tuning.fine_curve(exact[0], weights)
    assert abs(additive[127] - exact[127]) > 100e3
    assert abs(curve[127] - exact[127]) < 1e-3


def test_compressed_curve_without_compression_is_additive():
    weights = 80e3 * 2.0 ** np.arange(8)
    additive = tuning.fine_curve(3.21e9, weights)
    curve = tuning.compressed_curve(3.21e9, weights, additive[255])
    assert np.max(np.abs(curve - additive)) < 1e-3


def test_compressed_curve_rejects_an_impossible_top():
    weights = 80e3 * 2.0 ** np.arange(8)
    for top in (3.22e9, 3.21e9, 3.21e9 - 3 * weights.sum(), np.nan):
        with pytest.raises(ValueError):
            tuning.compressed_curve(3.21e9, weights, top)
    with pytest.raises(ValueError):
        tuning.compressed_curve(3.21e9, -weights, 3.2e9)
