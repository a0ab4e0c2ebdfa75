import numpy as np
import pytest

import dco
from dco import Code, MeasurementError


def readings(drops, band=32, fine=0, top=3.35e9):
    levels = top - np.concatenate(([0.0], np.cumsum(drops)))
    return {Code(band, fine, units): level for units, level in enumerate(levels)}


def test_unit_steps_of_band_32():
    drops = np.array([17.4, 17.2, 17.0, 16.9, 16.7, 16.6, 16.4, 16.2]) * 1e3
    for order in (drops, drops[::-1]):
        expected = order.copy()
        expected[3:5] = order[3:5].mean()
        assert dco.unit_steps(readings(order), 32) == pytest.approx(expected)


def test_the_unit_code_read_last_shares_its_drift_between_its_two_steps():
    drops = np.full(8, 16e3)
    found = readings(drops)
    found[Code(32, 0, 4)] -= 13e3     # read five readings later, after the tank fell 13 kHz
    steps = dco.unit_steps(found, 32)
    assert steps == pytest.approx(drops)


def test_unit_steps_refuse_a_missing_or_rising_unit():
    found = readings(np.full(8, 16e3))
    del found[Code(32, 0, 8)]
    with pytest.raises(MeasurementError, match="not measured"):
        dco.unit_steps(found, 32)
    drops = np.full(8, 16e3)
    drops[0] = -2e3
    with pytest.raises(MeasurementError, match="does not lower"):
        dco.unit_steps(readings(drops), 32)


def test_band_32_reads_every_unit_next_to_its_carry_pair():
    codes = dco.band_codes(32)
    units = [code for code in codes if code.fine == 0]
    assert sorted(code.prop for code in units) == list(range(9))
    # the code of the 0 to 1 pair comes last among them, straight before its partner
    assert units[-1] == Code(32, 0, dco.PROP_MID)
    assert codes[codes.index(Code(32, 0)) + 1] == Code(32, 1)
