import math

import numpy as np
import pytest
from scipy.signal import welch

from model.noise import (FrequencyNoise, combined, cycle_mean, dco_phase_noise,
                         flicker_sections, frequency_noise_record, pulled_noise, reference_sigma)

PHASE = 2 * math.pi * np.arange(256) / 256
Q_MAX = 1e-12
S0 = 4e-22
K0 = 5e-16


def scale():
    return 2 * Q_MAX ** 2 * (2 * math.pi) ** 2


# impulse sensitivity function

def test_cycle_mean_of_known_functions():
    assert cycle_mean(PHASE, np.sin(PHASE) ** 2) == pytest.approx(0.5, rel=1e-4)
    assert cycle_mean(PHASE, 0.3 + np.cos(PHASE)) == pytest.approx(0.3, rel=1e-9)
    spacing = 2 * math.pi / 400
    uneven = spacing * (np.arange(400) + np.random.default_rng(4).uniform(0.05, 0.95, 400))
    assert cycle_mean(uneven, np.full(400, 2.5)) == pytest.approx(2.5, rel=1e-12)


def test_cycle_mean_refuses_bunched_phases():
    # 24 kicks that all fell near 0.85 rad: their local value is no cycle mean
    bunched = 0.85 + 0.0005 * np.arange(24)
    with pytest.raises(ValueError, match="gap"):
        cycle_mean(bunched, np.sin(bunched))
    half = np.pi * np.arange(24) / 24
    with pytest.raises(ValueError, match="gap"):
        cycle_mean(half, np.sin(half))


def test_stationary_white_source():
    # Gamma = sin: Gamma_rms^2 = 1/2, so L = S0 / (4 q^2 (2 pi df)^2)
    result = dco_phase_noise(PHASE, np.sin(PHASE), Q_MAX, np.full(256, S0), np.zeros(256))
    assert result.gamma_rms == pytest.approx(math.sqrt(0.5), rel=1e-4)
    assert result.gamma_dc == pytest.approx(0.0, abs=1e-12)
    assert result.white == pytest.approx(0.5 * S0 / scale(), rel=1e-4)
    assert result.flicker == pytest.approx(0.0, abs=1e-30)
    expected = 10 * math.log10(S0 / (4 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2))
    assert result.frequency_noise.phase_noise_dbc(1e6) == pytest.approx(expected, abs=0.01)
    # 20 dB a decade
    assert (result.frequency_noise.phase_noise_dbc(1e5)
            - result.frequency_noise.phase_noise_dbc(1e6)) == pytest.approx(20, abs=0.01)


def test_flicker_goes_through_the_dc_of_the_isf():
    isf = np.sin(PHASE) + 0.25
    result = dco_phase_noise(PHASE, isf, Q_MAX, np.zeros(256), np.full(256, K0))
    assert result.gamma_dc == pytest.approx(0.25, rel=1e-6)
    assert result.flicker == pytest.approx(0.25 ** 2 * K0 / scale(), rel=1e-4)
    noise = result.frequency_noise
    assert noise.phase_noise_dbc(1e4) - noise.phase_noise_dbc(1e5) == pytest.approx(30, abs=0.01)

    # the dc of the ISF alone moves the flicker part, not the white one
    odd = dco_phase_noise(PHASE, np.sin(PHASE), Q_MAX, np.full(256, S0), np.full(256, K0))
    assert odd.flicker == pytest.approx(0.0, abs=1e-12 * result.flicker)


def test_cyclostationary_source():
    # noise-modulating function 1 + cos: the effective ISF is cos (1 + cos), with rms^2 7/8
    # and mean 1/2
    alpha = 1 + np.cos(PHASE)
    result = dco_phase_noise(PHASE, np.cos(PHASE), Q_MAX, S0 * alpha ** 2, K0 * alpha ** 2)
    assert result.white == pytest.approx(7 / 8 * S0 / scale(), rel=1e-3)
    assert result.flicker == pytest.approx(0.25 * K0 / scale(), rel=1e-3)

    # the same source with its noise where the ISF is small
    quiet = dco_phase_noise(PHASE, np.cos(PHASE), Q_MAX, S0 * np.sin(PHASE) ** 2,
                            K0 * np.sin(PHASE) ** 2)
    assert quiet.white == pytest.approx(1 / 8 * S0 / scale(), rel=1e-3)


def test_frequency_noise_of_the_time_domain_model():
    noise = FrequencyNoise(white=2.0, flicker=4e4)
    # L = S_f / (2 f^2)
    assert noise.phase_noise_dbc(1e6) == pytest.approx(10 * math.log10((2.0 + 0.04) / 2e12),
                                                       abs=1e-9)
    assert noise.corner == pytest.approx(2e4)
    result = dco_phase_noise(PHASE, np.sin(PHASE) + 0.25, Q_MAX, np.full(256, S0),
                             np.full(256, K0))
    assert result.frequency_noise.white == pytest.approx(2 * result.white)
    assert result.frequency_noise.flicker == pytest.approx(2 * result.flicker)


@pytest.mark.parametrize("change", [
    dict(phase=PHASE[::-1]), dict(isf=np.sin(PHASE)[:-1]), dict(isf=np.full(256, np.nan)),
    dict(white=-np.ones(256)), dict(q_max=0.0), dict(q_max=math.inf),
    dict(phase=PHASE[:4], isf=np.zeros(4), white=np.zeros(4), flicker=np.zeros(4)),
    dict(phase=PHASE + 0.1)])
def test_bad_isf_input_fails(change):
    values = dict(phase=PHASE, isf=np.sin(PHASE), q_max=Q_MAX, white=np.full(256, S0),
                  flicker=np.full(256, K0))
    values.update(change)
    with pytest.raises(ValueError):
        dco_phase_noise(values["phase"], values["isf"], values["q_max"], values["white"],
                        values["flicker"])


# noise records

def test_white_frequency_noise_record():
    period = 10e-9
    record = frequency_noise_record(FrequencyNoise(3.0, 0.0), 1 << 16, period,
                                    np.random.default_rng(7))
    assert np.var(record) == pytest.approx(3.0 / (2 * period), rel=0.03)


def test_flicker_frequency_noise_record():
    period = 10e-9
    flicker = 1e4
    record = frequency_noise_record(FrequencyNoise(0.0, flicker), 1 << 18, period,
                                    np.random.default_rng(3))
    frequency, density = welch(record, fs=1 / period, nperseg=1 << 14)
    for offset in (3e4, 1e5, 1e6, 3e6):
        band = (frequency > offset / 1.5) & (frequency < offset * 1.5)
        assert np.mean(density[band] * frequency[band]) == pytest.approx(flicker, rel=0.25)


def test_flicker_sections_sum_to_one_over_f():
    sections = flicker_sections(1.0, 1e3, 1e7, per_decade=2)
    frequency = np.geomspace(1e4, 1e6, 20)
    total = sum(sections.sigma ** 2 * 2 / (math.pi * pole) / (1 + (frequency / pole) ** 2)
                for pole in sections.poles)
    assert np.allclose(total * frequency, 1.0, rtol=0.05)
    with pytest.raises(ValueError):
        flicker_sections(1.0, 1e6, 1e3)


def test_reference_floor():
    # -150 dBc/Hz over 0 to 50 MHz: sqrt(2e-15 * 5e7) rad at 100 MHz
    assert reference_sigma(-150, 1e8) == pytest.approx(math.sqrt(1e-7) / (2 * math.pi * 1e8),
                                                       rel=1e-9, abs=0)
    assert reference_sigma(-160, 1e8) == pytest.approx(reference_sigma(-150, 1e8)
                                                       / math.sqrt(10), rel=1e-9, abs=0)
    assert reference_sigma(-math.inf, 1e8) == 0.0


# tail and vcm pulling

def test_pulled_white_noise_of_a_tail_current():
    # -72 kHz/uA and 0.68 nA/rtHz of the unfiltered mirror give about -89 dBc/Hz at 1 MHz
    sensitivity, current = -72e9, 0.68e-9
    noise = pulled_noise(sensitivity, current ** 2, 0.0)
    for offset in (1e5, 1e6, 1e7):
        expected = 10 * math.log10((sensitivity * current) ** 2 / (2 * offset ** 2))
        assert noise.phase_noise_dbc(offset) == pytest.approx(expected, abs=0.05)
    assert noise.phase_noise_dbc(1e6) == pytest.approx(-89.2, abs=0.1)
    # a doubled current or sensitivity is 6 dB
    assert (pulled_noise(2 * sensitivity, current ** 2, 0.0).phase_noise_dbc(1e6)
            - noise.phase_noise_dbc(1e6)) == pytest.approx(6.02, abs=0.05)


def test_pulled_flicker_noise_falls_30_db_a_decade():
    noise = pulled_noise(3e6, 0.0, 1e-10)
    assert noise.phase_noise_dbc(1e4) - noise.phase_noise_dbc(1e5) == pytest.approx(30, abs=0.01)
    expected = 10 * math.log10(3e6 ** 2 * 1e-10 / 1e5 / (2 * 1e5 ** 2))
    assert noise.phase_noise_dbc(1e5) == pytest.approx(expected, abs=0.01)


def test_pulled_noise_sign_of_the_sensitivity_does_not_matter():
    assert pulled_noise(-5e9, 1e-20, 1e-15) == pulled_noise(5e9, 1e-20, 1e-15)


@pytest.mark.parametrize("arguments", [(1e9, -1e-20, 0.0), (1e9, 1e-20, -1e-15),
                                       (math.nan, 1e-20, 0.0), (1e9, math.inf, 0.0)])
def test_pulled_noise_refuses_a_bad_source(arguments):
    with pytest.raises(ValueError):
        pulled_noise(*arguments)


def test_sources_add_as_powers():
    tank = FrequencyNoise(2.0, 1e5)
    tail = FrequencyNoise(2.0, 0.0)
    total = combined(tank, tail)
    assert total == FrequencyNoise(4.0, 1e5)
    assert (total.phase_noise_dbc(1e9) - tank.phase_noise_dbc(1e9)) == pytest.approx(3.01,
                                                                                      abs=0.01)
