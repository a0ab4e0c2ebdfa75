"""Edge times, per-cycle phase error and the lock verdict of the closed loop."""

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, columns):
    """Columns of an ngspice wrdata file (time and value pairs, one pair a vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns and several rows, "
                               f"found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def crossings(time, value, threshold, rising=True):
    """Times where value crosses threshold, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more samples")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, divided_edges):
    """Divided edge minus the nearest reference edge, one value per reference edge.

    Positive means the divided edge came late. Reference edges with no divided
    edge within half a reference period are an error, because a slipped cycle
    must not read as a small phase error.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if reference_edges.size < 2 or divided_edges.size < 1:
        raise MeasurementError("too few edges to compare")
    period = np.median(np.diff(reference_edges))
    nearest = np.searchsorted(divided_edges, reference_edges)
    errors = np.empty(reference_edges.size)
    for number, (edge, index) in enumerate(zip(reference_edges, nearest)):
        candidates = divided_edges[max(index - 1, 0):index + 1]
        best = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(best - edge) > period / 2:
            raise MeasurementError(f"no divided edge within half a period of reference edge {number}")
        errors[number] = best - edge
    return errors


def lock_verdict(decisions, errors, window=32, least_each=8, peak_to_peak=40e-12):
    """Lock over the last window cycles: both decisions at least least_each times,
    and the edge error's peak-to-peak below peak_to_peak."""
    decisions = np.asarray(decisions)
    errors = np.asarray(errors, dtype=float)
    if decisions.size < window or errors.size < window:
        raise MeasurementError(f"fewer than {window} cycles to judge lock")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    last = decisions[-window:]
    early = int(np.sum(last))
    late = window - early
    spread = float(np.ptp(errors[-window:]))
    locked = early >= least_each and late >= least_each and spread < peak_to_peak
    return {"locked": int(locked), "early_count": early, "late_count": late,
            "error_pkpk_ps": spread * 1e12}


def settling_time(times, errors, band):
    """First time after which every error stays within +-band; None if the last one does not."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasurementError("times and errors must be equal, non-empty arrays")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def balance_crossing(times, errors):
    """Time at which the error, measured from its balance point, first reaches zero from the
    side it started on, interpolated linearly between the two cycles around the sign change;
    None if it never does.

    A bang-bang loop slews a phase step off at a nearly constant rate until the detector's
    sign flips, so this instant is the step's settling time. The cycle's phase at the flip,
    and with it the overshoot that follows, moves with fractions of a picosecond."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 2:
        raise MeasurementError("times and errors must be equal arrays of two or more values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("times and errors must be finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise")
    if errors[0] == 0:
        raise MeasurementError("the error starts at the balance point, so there is no step")
    side = np.sign(errors[0])
    reached = np.flatnonzero(side * errors <= 0)
    if reached.size == 0:
        return None
    index = int(reached[0])
    before, after = errors[index - 1], errors[index]
    fraction = before / (before - after)
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def step_crossing(errors, index, window=32):
    """Balance point and settling of a reference phase step whose first moved edge is errors'
    index: the mean of the window cycles before it, and the cycles from that edge to the
    balance crossing of the errors from it on (None if they never reach it)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not 0 <= index - window or index + 2 > errors.size:
        raise MeasurementError(f"a step at cycle {index} of {errors.size} leaves no window of "
                               f"{window} cycles before it and two from it")
    if not np.all(np.isfinite(errors[index - window:])):
        raise MeasurementError("the errors around the step must be finite")
    balance = float(np.mean(errors[index - window:index]))
    after = errors[index:] - balance
    return balance, balance_crossing(np.arange(after.size, dtype=float), after)


def held_from_rise(time, value, threshold):
    """Time of the first rise of a flag, and whether it stays above threshold from there to the
    end of the record; None and False when it never rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rising = crossings(time, value, threshold)
    if rising.size == 0:
        return None, False
    after = value[time > rising[0]]
    return float(rising[0]), bool(after.size and np.all(after >= threshold))


def release_edge(reference_edges, releases, window=2e-9):
    """Index of the reference edge that released a line rising at the first of releases,
    which must follow that edge within window."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    releases = np.asarray(releases, dtype=float)
    if releases.size == 0:
        raise MeasurementError("the line was never released")
    before = np.nonzero(reference_edges < releases[0])[0]
    if before.size == 0 or releases[0] - reference_edges[before[-1]] > window:
        raise MeasurementError(f"release at {releases[0]:.4e} s follows no reference edge "
                               f"within {window:.1e} s")
    return int(before[-1])


def fitted_period(edge_times):
    """Period as the least-squares slope of edge time against edge number."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < 3 or not np.all(np.isfinite(edge_times)):
        raise MeasurementError("a fitted period needs three or more finite edge times")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("edge times must rise")
    number = np.arange(edge_times.size, dtype=float)
    return float(np.polyfit(number, edge_times, 1)[0])


def nearest(reference_edges, divided_edges, period=None):
    """Index of the divided edge nearest each reference edge, none further than half a period
    (the median spacing of the reference edges unless given)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if reference_edges.size < (1 if period else 2) or divided_edges.size < 1:
        raise MeasurementError("too few edges to pair")
    if period is None:
        period = np.median(np.diff(reference_edges))
    index = np.searchsorted(divided_edges, reference_edges)
    below = np.clip(index - 1, 0, divided_edges.size - 1)
    above = np.clip(index, 0, divided_edges.size - 1)
    pick = np.where(np.abs(divided_edges[below] - reference_edges)
                    <= np.abs(divided_edges[above] - reference_edges), below, above)
    far = np.abs(divided_edges[pick] - reference_edges) > period / 2
    if np.any(far):
        raise MeasurementError(f"no divided edge within half a period of reference edge "
                               f"{int(np.argmax(far))}")
    return pick


def cycle_counts(divided_edges, oscillator_edges):
    """Oscillator edges inside each divided period.

    The divider's delay puts each divided edge at a fixed lag after an oscillator edge, and a lag
    near zero or near a whole period would make a count of [d_k, d_k+1) turn on a picosecond: at
    ss_hot the loop deck's divided edges fell within 0.3 ps of a tank edge and one period read 33
    (commit 0121ef6's deck). So each period is counted between boundaries half an oscillator
    period from the divided edges' mean lag, where no edge lies. A divider that drops or adds a
    cycle still moves its edge by a whole period and shows as 31 or 33."""
    divided_edges = np.asarray(divided_edges, dtype=float)
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    if divided_edges.size < 2:
        raise MeasurementError("a count needs two or more divided edges")
    if oscillator_edges.size < 2 or oscillator_edges[0] > divided_edges[0] \
            or oscillator_edges[-1] < divided_edges[-1]:
        raise MeasurementError("the oscillator record does not span the divided edges")
    period = float(np.median(np.diff(oscillator_edges)))
    before = oscillator_edges[np.maximum(np.searchsorted(oscillator_edges, divided_edges) - 1, 0)]
    angle = 2 * np.pi * (divided_edges - before) / period
    lag = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)
    boundaries = divided_edges - lag + period / 2
    # the mean lag may sit on the other side of an edge from a single divided edge; the
    # boundary moves by less than a period either way
    if oscillator_edges[-1] < boundaries[-1] - period:
        raise MeasurementError("the oscillator record does not span the divided edges")
    position = np.searchsorted(oscillator_edges, boundaries)
    return np.diff(position)


def levels(time, value, instants, threshold):
    """Logic level of value at each instant, 1 above threshold."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return (np.interp(instants, time, value) > threshold).astype(int)



def folded_line(crossings, period, start, stop, carrier_bins=3):
    """Line at the reference rate in the phase of an oscillator, from its rising zero crossings
    between start and stop folded modulo period: the line and the floor beside it in dBc, and
    the line's peak edge deviation in seconds.

    The edge deviation from a fitted period is projected on the reference rate over the whole
    periods of the span. The floor is the rms of the same projection at the carrier_bins
    frequencies on either side that a record of that length resolves, where no line lies."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)):
        raise MeasurementError("the crossings must be finite times")
    if np.any(np.diff(crossings) <= 0):
        raise MeasurementError("the crossings must rise")
    periods = int(np.floor((stop - start) / period))
    if periods < 2 * carrier_bins + 2:
        raise MeasurementError(f"{periods} whole periods are too few to fold")
    inside = crossings[(crossings >= start) & (crossings < start + periods * period)]
    if inside.size < 20 * periods:
        raise MeasurementError("too few crossings to fold")
    number = np.arange(inside.size, dtype=float)
    slope, offset = np.polyfit(number, inside, 1)
    deviation = inside - (offset + slope * number)
    carrier = 1 / slope

    def projection(frequency):
        return 2 * abs(np.mean(deviation * np.exp(-2j * np.pi * frequency * inside)))

    line = projection(1 / period)
    beside = [projection((1 + sign * bin_ / periods) / period)
              for bin_ in range(1, carrier_bins + 1) for sign in (-1, 1)]
    floor = float(np.sqrt(np.mean(np.square(beside))))

    def dbc(amplitude):
        return 20 * np.log10(max(np.pi * carrier * amplitude, 1e-30))
    return float(dbc(line)), float(dbc(floor)), float(line)
