import math

import numpy as np
from scipy.signal import welch


def _record(values, name, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def integrated_jitter(edge_error, period, low, high, segment=1 << 15):
    """rms of a once-a-period edge-time record between low and high, in s.

    The one-sided density is Welch's average of Hann-windowed segments with half overlap, so a
    tone keeps its power and a band edge falls on whole bins of period * segment.
    """
    edge_error = _record(edge_error, "edge_error", segment)
    rate = 1 / period
    if not 0 < low < high <= rate / 2:
        raise ValueError(f"band {low} to {high} Hz does not lie inside 0 to {rate / 2} Hz")
    frequency, density = welch(edge_error, fs=rate, window="hann", nperseg=segment,
                               detrend="constant", scaling="density")
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(density[inside])) * (frequency[1] - frequency[0]))


def spur_dbc(times, edge_time, frequency, carrier):
    """Sideband at frequency of a carrier whose excess edge time is sampled at times, in dBc.

    times must be uniform and span whole periods of frequency. The phase is
    2 pi carrier * edge_time, and for a small phase a sideband is the magnitude of its complex
    Fourier coefficient at that frequency.
    """
    times = _record(times, "times", 4)
    edge_time = _record(edge_time, "edge_time", 4)
    if times.size != edge_time.size:
        raise ValueError("times and edge_time differ in length")
    step = times[1] - times[0]
    if not np.allclose(np.diff(times), step, rtol=1e-6, atol=0):
        raise ValueError("times are not uniform")
    periods = times.size * step * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the record spans {periods:.6f} periods of {frequency} Hz, not a "
                         "whole number")
    coefficient = np.mean(edge_time * np.exp(-2j * math.pi * frequency * times))
    magnitude = 2 * math.pi * carrier * abs(coefficient)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def transfer(output, stimulus, frequency, period):
    """Complex ratio of output to stimulus at frequency, both Hann-windowed records."""
    output = _record(output, "output", 16)
    stimulus = _record(stimulus, "stimulus", 16)
    if output.size != stimulus.size:
        raise ValueError("output and stimulus differ in length")
    window = np.hanning(output.size)
    tone = np.exp(-2j * math.pi * frequency * period * np.arange(output.size)) * window
    driven = np.sum((stimulus - stimulus.mean()) * tone)
    if abs(driven) == 0:
        raise ValueError(f"the stimulus holds nothing at {frequency} Hz")
    return complex(np.sum((output - output.mean()) * tone) / driven)


def three_db(frequencies, magnitudes):
    """First frequency at which |H| falls below 1/sqrt(2), interpolated in dB on log f.

    frequencies must rise and start inside the band.
    """
    frequencies = _record(frequencies, "frequencies", 2)
    magnitudes = _record(magnitudes, "magnitudes", 2)
    if frequencies.size != magnitudes.size:
        raise ValueError("frequencies and magnitudes differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(magnitudes <= 0):
        raise ValueError("a magnitude is not positive")
    level = 20 * np.log10(magnitudes) + 10 * math.log10(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0:
        raise ValueError(f"|H| stays above -3 dB up to {frequencies[-1]} Hz")
    if below[0] == 0:
        raise ValueError(f"|H| is already below -3 dB at {frequencies[0]} Hz")
    k = below[0]
    fraction = level[k - 1] / (level[k - 1] - level[k])
    logs = np.log(frequencies[k - 1:k + 1])
    return float(np.exp(logs[0] + fraction * (logs[1] - logs[0])))
