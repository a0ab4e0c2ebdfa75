"""Oscillation frequency from every zero crossing of a waveform written by ngspice's wrdata."""

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wave(path):
    """Time and value of a wrdata file holding a single vector."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise MeasurementError(f"{path}: expected two columns and several rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise monotonically")
    return time, value


def zero_crossings(time, value):
    """Times of every zero crossing and whether each one rises.

    Each crossing is the root of the cubic through the two samples either side of it, because
    a straight line between samples misplaces the crossing of a distorted sine by a share of a
    step that beats with the period.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4:
        raise MeasurementError("time and value must be equal arrays of four or more samples")
    before, after = value[:-1], value[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    index = index[(index >= 1) & (index <= time.size - 3)]
    rising = value[index + 1] > value[index]

    # cubic through samples index-1 .. index+2 in a local coordinate, Newton from the linear root
    neighbours = index[:, None] + np.arange(-1, 3)
    scale = time[index + 1] - time[index]
    local = (time[neighbours] - time[index, None]) / scale[:, None]
    powers = local[:, :, None] ** np.arange(4)
    coefficients = np.linalg.solve(powers, value[neighbours][:, :, None])[:, :, 0]
    guess = value[index] / (value[index] - value[index + 1])
    root = guess.copy()
    for _ in range(6):
        level = sum(coefficients[:, k] * root ** k for k in range(4))
        slope = sum(k * coefficients[:, k] * root ** (k - 1) for k in range(1, 4))
        root = root - level / slope
    outside = (root < 0) | (root > 1) | ~np.isfinite(root)
    root[outside] = guess[outside]
    root = time[index] + root * scale
    return root, rising


def fit_period(crossings, rising):
    """Least-squares period of alternating crossings, with its own offset for each direction.

    Raises if a crossing is missing or extra, because a slipped count moves the slope by a
    whole cycle over the window.
    """
    crossings = np.asarray(crossings, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if crossings.size < 6:
        raise MeasurementError(f"only {crossings.size} crossings, need at least 6")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("two crossings in the same direction in a row")
    gaps = np.diff(crossings)
    half = np.median(gaps)
    if half <= 0 or np.any(np.abs(gaps - half) > 0.25 * half):
        raise MeasurementError("crossings are not evenly spaced: a cycle is missing or extra")

    count = np.arange(crossings.size) / 2.0
    design = np.column_stack([count, rising.astype(float), (~rising).astype(float)])
    solution, *_ = np.linalg.lstsq(design, crossings, rcond=None)
    period = solution[0]
    residual = crossings - design @ solution
    return float(period), float(np.sqrt(np.mean(residual ** 2)))


def unwarp(frequency, step):
    """Tank frequency with trap's warping at a fixed step removed: f = tan(pi f' h) / (pi h)."""
    return np.tan(np.pi * frequency * step) / (np.pi * step)


def window_frequencies(time, value, start, length, count=2):
    """Frequency of each of count consecutive windows of the given length from start."""
    if length <= 0 or count < 1:
        raise MeasurementError("window length and count must be positive")
    if start < time[0] or start + count * length > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"windows from {start:g} s to {start + count * length:g} s "
                               f"fall outside the record ({time[0]:g} to {time[-1]:g} s)")
    crossings, rising = zero_crossings(time, value)
    found = []
    for number in range(count):
        low = start + number * length
        keep = (crossings >= low) & (crossings < low + length)
        period, residual = fit_period(crossings[keep], rising[keep])
        found.append((1.0 / period, residual, int(np.sum(keep))))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency of wrdata waveforms in consecutive windows")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--start", type=float, required=True, help="first window start (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    parser.add_argument("--count", type=int, default=2)
    parser.add_argument("--step", type=float, help="fixed trap step (s) to remove the warping")
    args = parser.parse_args(argv)

    failed = False
    previous = None
    for path in args.files:
        try:
            time, value = read_wave(path)
            found = window_frequencies(time, value, args.start, args.length, args.count)
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            previous = None
            continue
        values = [frequency for frequency, _, _ in found]
        if args.step:
            values = [float(unwarp(frequency, args.step)) for frequency in values]
        windows = " ".join(f"{frequency:.1f}" for frequency in values)
        spread = (max(values) - min(values)) / 1e3
        residual = max(residual for _, residual, _ in found) * 1e15
        line = f"{path.name} hz {windows} spread_khz {spread:.3f} residual_fs {residual:.2f}"

        # step from the file before, positive when the frequency falls
        mean = float(np.mean(values))
        if previous is not None:
            line += f" step_khz {(previous - mean) / 1e3:.3f}"
        previous = mean
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
