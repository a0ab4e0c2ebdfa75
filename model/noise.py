"""DCO phase noise from the impulse sensitivity function, and the noise the loop model draws.

The excess phase of the tank follows "A General Theory of Phase Noise in Electrical
Oscillators", Section III for the impulse response of the excess phase and its 1/f^2 and 1/f^3
regions, and Section IV (Cyclostationary Noise Sources) for a source whose density changes
across the cycle: the noise-modulating function multiplies the ISF before its rms and its mean
are taken.
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.signal import lfilter

TWO_PI = 2 * math.pi


class FrequencyNoise(NamedTuple):
    """One-sided frequency noise S_f(f) = white + flicker / f of the tank, in Hz^2/Hz."""
    white: float
    flicker: float

    def density(self, offset):
        offset = np.asarray(offset, dtype=float)
        return self.white + self.flicker / offset

    def phase_noise_dbc(self, offset):
        """L(f) = S_f(f) / (2 f^2) in dBc/Hz."""
        offset = np.asarray(offset, dtype=float)
        return 10 * np.log10(self.density(offset) / (2 * offset ** 2))

    @property
    def corner(self):
        """Offset at which the 1/f^3 and 1/f^2 parts of L are equal."""
        return self.flicker / self.white if self.white > 0 else math.inf


def pulled_noise(sensitivity, white, flicker):
    """Frequency noise of a slow source that pulls the tank: S_f = K^2 (white + flicker / f).

    sensitivity K is in Hz/A or Hz/V, and the source's one-sided density white + flicker / f in
    A^2/Hz or V^2/Hz. The pull is quasi-static, which holds far below the tank's f0 / 2Q.
    """
    for name, value in (("sensitivity", sensitivity), ("white", white), ("flicker", flicker)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    if white < 0 or flicker < 0:
        raise ValueError("a source density is negative")
    return FrequencyNoise(sensitivity ** 2 * white, sensitivity ** 2 * flicker)


def combined(*parts):
    """Sum of uncorrelated frequency noises."""
    return FrequencyNoise(sum(part.white for part in parts), sum(part.flicker for part in parts))


class PhaseNoise(NamedTuple):
    gamma_rms: float
    gamma_dc: float
    white: float
    flicker: float
    frequency_noise: FrequencyNoise


def _periodic_samples(phase, values, name):
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.size < 8:
        raise ValueError(f"{name} needs at least 8 phase points, got shape {phase.shape}")
    if values.shape != phase.shape:
        raise ValueError(f"{name} has {values.size} values for {phase.size} phase points")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= TWO_PI:
        raise ValueError(f"{name}: phase points must rise strictly inside [0, 2 pi)")

    # Points bunched in part of the cycle leave the rest to a straight line, which can stand
    # for no ISF, so no gap may exceed three mean spacings.
    gaps = np.diff(np.append(phase, phase[0] + TWO_PI))
    if gaps.max() > 3 * TWO_PI / phase.size:
        raise ValueError(f"{name}: a gap of {gaps.max():.3f} rad between phase points, more than "
                         f"three times the mean spacing of {TWO_PI / phase.size:.3f} rad")
    return phase, values


def cycle_mean(phase, values):
    """Mean over one cycle of a periodic function sampled at rising phases in [0, 2 pi).

    The samples are joined by straight lines, the last one to the first one a cycle later.
    """
    phase, values = _periodic_samples(phase, values, "cycle_mean")
    closed_phase = np.append(phase, phase[0] + TWO_PI)
    closed = np.append(values, values[0])
    return float(np.sum(np.diff(closed_phase) * (closed[1:] + closed[:-1]) / 2) / TWO_PI)


def dco_phase_noise(phase, isf, q_max, white_density, flicker_density):
    """Phase noise of the tank from its ISF and a cyclostationary current source at the tank.

    white_density (A^2/Hz) and flicker_density (K in S(f) = K/f, A^2) are one-sided and given
    at the same phases as the ISF. The source is taken as one noise process whose density
    follows the cycle, so its modulating function is the square root of the density over its
    value at any reference phase, and the effective ISF is their product.

    L(df) = Gamma_rms,eff^2 / (2 q_max^2 (2 pi df)^2) from the white part and
    L(df) = Gamma_dc,eff^2 / (2 q_max^2 (2 pi df)^2 df) from the flicker part, where the
    white density and K are folded into the effective ISF.
    """
    phase, isf = _periodic_samples(phase, isf, "isf")
    _, white = _periodic_samples(phase, white_density, "white_density")
    _, flicker = _periodic_samples(phase, flicker_density, "flicker_density")
    if not (math.isfinite(q_max) and q_max > 0):
        raise ValueError(f"q_max must be a positive charge, got {q_max}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")

    gamma_rms = math.sqrt(cycle_mean(phase, isf ** 2))
    gamma_dc = cycle_mean(phase, isf)
    white_power = cycle_mean(phase, isf ** 2 * white)
    flicker_mean = cycle_mean(phase, isf * np.sqrt(flicker))

    scale = 2 * q_max ** 2 * TWO_PI ** 2
    white_coefficient = white_power / scale
    flicker_coefficient = flicker_mean ** 2 / scale
    return PhaseNoise(gamma_rms, gamma_dc, white_coefficient, flicker_coefficient,
                      FrequencyNoise(2 * white_coefficient, 2 * flicker_coefficient))


def reference_sigma(floor_dbc, reference):
    """rms edge time of a reference edge for a flat phase-noise floor over 0 to reference/2.

    A floor of L dBc/Hz is S_phi = 2 * 10^(L/10) rad^2/Hz one-sided, and the detector samples
    it once a reference cycle, so the edge carries the whole band up to half the reference.
    """
    if not math.isfinite(floor_dbc):
        return 0.0
    variance = 2 * 10 ** (floor_dbc / 10) * reference / 2
    return math.sqrt(variance) / (TWO_PI * reference)


class FlickerSections(NamedTuple):
    poles: np.ndarray
    sigma: float


def flicker_sections(flicker, low, high, per_decade=2):
    """First-order sections whose summed spectra follow S_f = flicker / f from low to high.

    Poles f_k sit evenly on a log scale with ratio r. A section of one-sided spectrum
    A_k / (1 + (f / f_k)^2) with A_k = c / f_k sums over k to c pi / (2 f ln r), so
    c = 2 flicker ln(r) / pi, and every section then has the same variance c pi / 2.
    """
    if not (0 < low < high):
        raise ValueError(f"flicker band needs 0 < low < high, got {low} to {high}")
    count = max(int(math.ceil(per_decade * math.log10(high / low))), 1) + 1
    poles = np.geomspace(low, high, count)
    ratio = poles[1] / poles[0] if count > 1 else 10.0
    coefficient = 2 * flicker * math.log(ratio) / math.pi
    return FlickerSections(poles, math.sqrt(coefficient * math.pi / 2))


def frequency_noise_record(noise, cycles, period, generator, low=1e3, high=30e6):
    """Frequency deviation of the tank held over each of cycles periods, in Hz.

    The white part is a sample mean over the period, of variance white / (2 period). The
    flicker part is the sum of flicker_sections, each an AR(1) recursion at the period that
    starts from its own stationary spread so the record has no start-up transient.
    """
    if cycles < 1:
        raise ValueError("the record needs at least one cycle")
    if noise.white < 0 or noise.flicker < 0:
        raise ValueError("frequency noise must not be negative")
    deviation = np.zeros(cycles)
    if noise.white > 0:
        deviation += generator.normal(0.0, math.sqrt(noise.white / (2 * period)), cycles)
    if noise.flicker > 0:
        sections = flicker_sections(noise.flicker, low, high)
        for pole in sections.poles:
            decay = math.exp(-TWO_PI * pole * period)
            drive = generator.normal(0.0, sections.sigma * math.sqrt(1 - decay ** 2), cycles)
            drive[0] = generator.normal(0.0, sections.sigma)
            deviation += lfilter([1.0], [1.0, -decay], drive)
    return deviation
