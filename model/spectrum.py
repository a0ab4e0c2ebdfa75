import math
from typing import NamedTuple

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


# folded line and its floor

LINE_BATCHES = 16


class Line(NamedTuple):
    """A line at the fold's period and the expected level of noise alone in the same bin."""
    dbc: float
    floor_dbc: float
    coefficient: complex
    cycles: int


def _dbc(amplitude, carrier):
    value = 2 * math.pi * carrier * amplitude
    return 20 * math.log10(value) if value > 0 else -math.inf


def cycle_line(coefficients, carrier, batches=LINE_BATCHES):
    """Line and floor from the complex coefficient of each cycle at the fold's fundamental.

    The line is the mean coefficient, which is the fundamental of the synchronous average. The
    floor is the standard error of that mean from the spread of batch means, so a slow wander
    that ties neighbouring cycles together raises it rather than passing as a line.
    """
    coefficients = np.asarray(coefficients, dtype=complex)
    if coefficients.ndim != 1 or coefficients.size < batches:
        raise ValueError(f"the fold needs at least {batches} cycles, got {coefficients.size}")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("a cycle's coefficient is not finite")
    mean = complex(np.mean(coefficients))
    length = coefficients.size // batches
    means = coefficients[:length * batches].reshape(batches, length).mean(axis=1)
    spread = float(np.sum(np.abs(means - means.mean()) ** 2)) / (batches * (batches - 1))
    return Line(_dbc(abs(mean), carrier), _dbc(math.sqrt(spread), carrier), mean,
                int(coefficients.size))


def folded_grid(times, values, period, carrier, points):
    """Line at 1/period of an excess edge time on points instants a period, whole periods from
    a multiple of period, in dBc of carrier, with its floor."""
    times = _record(times, "times", 2 * points)
    values = _record(values, "values", 2 * points)
    if times.size != values.size or times.size % points:
        raise ValueError(f"the grid holds {times.size} instants and {values.size} values, not "
                         f"whole cycles of {points}")
    cycles = times.size // points
    expected = ((times[0] / period) + np.arange(times.size) / points) * period
    if (abs(times[0] / period - round(times[0] / period)) > 1e-6
            or not np.allclose(times, expected, rtol=0, atol=1e-6 * period / points)):
        raise ValueError("the grid instants are not points a period from a multiple of period")
    rotation = np.exp(-2j * math.pi * np.arange(points) / points)
    coefficients = values.reshape(cycles, points) @ rotation / points
    return cycle_line(coefficients, carrier)


def cycle_coefficients(times, values, period, origin=0.0, least=8):
    """Complex coefficient at 1/period of each whole period from origin that holds at least
    least samples, from a least-squares fit of an offset and the fundamental to its samples.

    No slope is fitted inside a cycle, because the sawtooth of a step repeated every cycle is
    such a slope and is the line itself.
    """
    times = _record(times, "times", least)
    values = _record(values, "values", least)
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    cycle = np.floor((times - origin) / period).astype(int)
    coefficients = []
    for index in np.unique(cycle):
        inside = cycle == index
        if np.sum(inside) < least:
            continue
        angle = 2 * math.pi * ((times[inside] - origin) / period - index)
        design = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
        solution, *_ = np.linalg.lstsq(design, values[inside], rcond=None)
        coefficients.append(complex(solution[1], -solution[2]) / 2)
    return np.array(coefficients)


def folded_samples(times, values, period, carrier, origin=0.0):
    """Line at 1/period of an excess edge time sampled at any instants, with its floor, from
    the coefficients of the whole periods after origin."""
    return cycle_line(cycle_coefficients(times, values, period, origin), carrier)


def folded_edges(edges, period, carrier=None):
    """Line at 1/period of a run's crossing instants, folded modulo period, in dBc, with its
    floor.

    The excess edge time is each edge less a least-squares quadratic through all of them, which
    takes out the frequency and a slow settling drift, and the carrier defaults to the frequency
    of a straight line through them. Only whole periods after the first edge count. A run on a
    fixed step whose sources have corners every period carries a numerical phase step at each
    corner, which folds into the line, so such a run must be read against one with the same
    corners.
    """
    edges = _record(edges, "edges", 8)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    index = np.arange(edges.size)
    if carrier is None:
        carrier = 1 / np.polyfit(index, edges, 1)[0]
    excess = edges - np.polyval(np.polyfit(index, edges, 2), index)
    return folded_samples(edges, excess, period, carrier, origin=edges[0])
