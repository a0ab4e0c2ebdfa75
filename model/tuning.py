from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

FINE_BITS = 8
FINE_CODES = 1 << FINE_BITS


class Steps(NamedTuple):
    values: np.ndarray
    largest: float
    largest_code: int
    smallest: float
    smallest_code: int


class Overlap(NamedTuple):
    percent: float
    band: int


def _vector(values, name, length=None, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} needs {length} values, got {array.size}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def fine_curve(f_zero, weights):
    """Frequency of every fine code, the code-0 frequency less the weight of each bit set."""
    f_zero = float(f_zero)
    if not np.isfinite(f_zero) or f_zero <= 0:
        raise ValueError(f"f_zero must be a positive frequency, got {f_zero}")
    weights = _vector(weights, "weights", length=FINE_BITS)
    codes = np.arange(FINE_CODES)
    bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    return f_zero - bits @ weights


def compression(weights, top_drop):
    """Compression k of a bank whose drop is F(x) = x / (1 + k x) of its summed linear weights x.

    A varactor bank behind a series capacitor compresses this way: each bit measured alone
    from code 0 gives F(x_bit), and the drop of the full code fixes k.
    """
    weights = _vector(weights, "weights", length=FINE_BITS)
    if np.any(weights <= 0):
        raise ValueError("every weight must be a positive drop")
    top_drop = float(top_drop)
    if not np.isfinite(top_drop) or top_drop <= 0:
        raise ValueError(f"the full code's drop must be positive, got {top_drop}")

    def excess(k):
        linear = weights / (1 - k * weights)
        total = linear.sum()
        return total / (1 + k * total) - top_drop

    low, high = -0.5 / weights.sum(), 0.999 / weights.max()
    if excess(low) * excess(high) > 0:
        raise ValueError(f"a full-code drop of {top_drop:.6g} Hz cannot come from weights that "
                         f"sum to {weights.sum():.6g} Hz")
    return brentq(excess, low, high, xtol=1e-30, rtol=1e-14)


def compressed_curve(f_zero, weights, f_top):
    """fine_curve of a compressing bank, its compression fitted to the full code's frequency."""
    f_zero = float(f_zero)
    if not np.isfinite(f_zero) or f_zero <= 0:
        raise ValueError(f"f_zero must be a positive frequency, got {f_zero}")
    weights = _vector(weights, "weights", length=FINE_BITS)
    k = compression(weights, f_zero - float(f_top))
    linear = weights / (1 - k * weights)
    codes = np.arange(FINE_CODES)
    bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    summed = bits @ linear
    return f_zero - summed / (1 + k * summed)


def steps(curve):
    """Steps f(n) - f(n + 1) of a tuning curve, with the first code of the largest and the smallest."""
    curve = _vector(curve, "curve", minimum=2)
    values = curve[:-1] - curve[1:]
    largest_code = int(np.argmax(values))
    smallest_code = int(np.argmin(values))
    return Steps(values, float(values[largest_code]), largest_code,
                 float(values[smallest_code]), smallest_code)


def band_overlap(fmax_by_band, fmin_by_band):
    """Smallest overlap of bands b and b + 1, in percent of the smaller fine range, and its b."""
    fmax = _vector(fmax_by_band, "fmax_by_band", minimum=2)
    fmin = _vector(fmin_by_band, "fmin_by_band", length=fmax.size)
    spans = fmax - fmin
    if np.any(spans <= 0):
        band = int(np.argmax(spans <= 0))
        raise ValueError(f"band {band} has no fine range ({fmin[band]} to {fmax[band]})")

    # band b + 1 sits below band b, so its top reaches into b's fine range
    overlaps = fmax[1:] - fmin[:-1]
    shares = 100.0 * overlaps / np.minimum(spans[:-1], spans[1:])
    band = int(np.argmin(shares))
    return Overlap(float(shares[band]), band)


def carry_codes():
    """First codes n of the steps n to n + 1 that the dco bench measures directly.

    A step at code n toggles bit 0 and every bit of the carry, and along the code a step of one
    carry pattern changes smoothly, so each pattern is taken at its lowest and its highest code:
    2^j - 1 and 255 - 2^j for every carry length j.
    """
    codes = set()
    for level in range(FINE_BITS):
        codes.add((1 << level) - 1)
        if level < FINE_BITS - 1:
            codes.add(FINE_CODES - 1 - (1 << level))
    return sorted(codes)


def pair_steps(frequencies):
    """Largest and smallest f(n) - f(n + 1) over the pairs present in frequencies (code to Hz)."""
    starts = sorted(code for code in frequencies if code + 1 in frequencies)
    if not starts:
        raise ValueError("no pair of adjacent codes to compare")
    values = _vector([frequencies[code] - frequencies[code + 1] for code in starts], "steps")
    largest, smallest = int(np.argmax(values)), int(np.argmin(values))
    return Steps(values, float(values[largest]), starts[largest],
                 float(values[smallest]), starts[smallest])
