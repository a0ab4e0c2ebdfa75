"""Duty cycle and period of a clock written by ngspice wrdata."""

import argparse
import sys
from pathlib import Path

import numpy as np

import edges


class DutyError(ValueError):
    pass


def load(path):
    """Time and voltage columns of a wrdata file; any line that is not two numbers raises."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"no waveform file {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DutyError(f"{path}:{number}: expected time and voltage, got {line.strip()!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise DutyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(times) < 2:
        raise DutyError(f"{path}: no waveform")
    time = np.array(times)
    voltage = np.array(values)
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
        raise DutyError(f"{path}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise DutyError(f"{path}: time does not increase")
    return time, voltage


def crossings(time, voltage, threshold):
    """Interpolated times where the signal rises through and falls through the threshold."""
    return (edges.crossings(time, voltage, threshold, rising=True),
            edges.crossings(time, voltage, threshold, rising=False))


def duty_cycle(time, voltage, threshold, settle=0.0, min_cycles=4):
    """Mean duty cycle (fraction) and mean period over the full cycles that start after settle."""
    rises, falls = crossings(time, voltage, threshold)
    rises = rises[rises >= settle]
    if len(rises) < min_cycles + 1:
        raise DutyError(f"only {max(len(rises) - 1, 0)} full cycles after {settle:g} s, "
                        f"need {min_cycles}")
    starts, ends = rises[:-1], rises[1:]
    index = np.searchsorted(falls, starts, side="right")
    if np.any(index >= len(falls)):
        raise DutyError("a cycle has no falling crossing")
    fall_times = falls[index]
    if np.any(fall_times >= ends):
        raise DutyError("a cycle has no falling crossing before the next rising one")
    high = fall_times - starts
    period = ends - starts
    return float(high.sum() / period.sum()), float(period.mean())


def activity(time, voltage, low, high, start, stop):
    """Toggles and level of a signal between start and stop.

    A toggle is a move from below low to above high or back, so ripple that stays between the
    two levels does not count. Returns the toggle count and the mean, lowest and highest value.
    """
    if not low < high:
        raise DutyError(f"low level {low:g} V is not below high level {high:g} V")
    if not start < stop:
        raise DutyError(f"window start {start:g} s is not before its stop {stop:g} s")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or time[0] > start or time[-1] < stop:
        raise DutyError(f"the waveform does not cover {start:g} to {stop:g} s")
    values = voltage[window]
    levels = np.where(values > high, 1, np.where(values < low, -1, 0))
    settled = levels[levels != 0]
    count = int(np.count_nonzero(np.diff(settled))) if settled.size else 0
    steps = np.diff(time[window])
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * steps) / np.sum(steps))
    return count, mean, float(values.min()), float(values.max())


def measure(path, vdd=1.8, threshold=None, settle=0.0, min_cycles=4):
    time, voltage = load(path)
    if threshold is None:
        threshold = vdd / 2
    return duty_cycle(time, voltage, threshold, settle, min_cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle of a wrdata clock waveform")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--threshold", type=float, help="volts, vdd/2 when not given")
    parser.add_argument("--settle", type=float, default=0.0, help="seconds")
    parser.add_argument("--min-cycles", type=int, default=4)
    parser.add_argument("--name", default="", help="suffix of the printed figure names")
    parser.add_argument("--activity", type=float, nargs=2, metavar=("START", "STOP"),
                        help="print toggles and level between START and STOP seconds instead")
    args = parser.parse_args(argv)
    suffix = f"_{args.name}" if args.name else ""

    if args.activity:
        try:
            time, voltage = load(args.file)
            count, mean, lowest, highest = activity(time, voltage, 0.2 * args.vdd, 0.8 * args.vdd,
                                                    *args.activity)
        except DutyError as error:
            print(f"error: activity{suffix}: {error}", file=sys.stderr)
            return 1
        print(f"toggles{suffix} = {count}")
        print(f"out_mean{suffix} = {mean:.4f}")
        print(f"out_min{suffix} = {lowest:.4f}")
        print(f"out_max{suffix} = {highest:.4f}")
        return 0

    # the error line starts with "error" so that the ngspice runner fails the deck
    try:
        duty, period = measure(args.file, args.vdd, args.threshold, args.settle, args.min_cycles)
    except DutyError as error:
        print(f"error: duty{suffix}: {error}", file=sys.stderr)
        return 1
    print(f"duty{suffix} = {100 * duty:.3f}")
    print(f"period{suffix} = {period:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
