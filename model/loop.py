"""Sampled loop model of the PLL, one step per reference cycle."""

import argparse
import bisect
import itertools
import json
import math
import sys
from dataclasses import dataclass, fields
from multiprocessing import Pool
from typing import Optional

import numpy as np
from scipy.optimize import brentq

from model.filter import (ACQUIRE, CTRL, FRACTION_BITS, GEAR_ACQ, GEAR_TRK, LOCK_CFG,
                          MANUAL_CODES, RUN_LIMIT, TRACK, LoopFilter, track_beta)
from model.noise import FrequencyNoise, frequency_noise_record
from model.spectrum import three_db
from model.tuning import FINE_BITS, compressed_curve, fine_curve

REFERENCE = 10e-9
DIVIDE = 32
TARGET = DIVIDE / REFERENCE

# div32 holds its output high in reset, so the detector reads early until the first edge
HELD_DECISION = 1

VERDICT_CYCLES = 32
VERDICT_DECISIONS = 8
VERDICT_PKPK = 40e-12

WARM_START = 0b0111
MANUAL_MODE = 0b0001
REGISTER_FIELDS = ("alpha_acq", "beta_acq", "alpha_trk", "beta_trk", "units_per_lsb", "window",
                   "threshold", "manual_coarse", "manual_fine")
REQUIRED = ("fine_step", "unit_step", "balance", "sigma", "start_error")

PROP_UNITS = 8
UNITS_PER_LSB_GUARD = 0.25

# the path's flicker is sampled once a cycle, so it is drawn up to the Nyquist frequency
PATH_FLICKER_HIGH = 0.5 / REFERENCE


@dataclass(frozen=True)
class Parameters:
    fine_step: float
    unit_step: float
    balance: float
    sigma: float
    start_error: float
    start_frequency_error: float = 0.0
    update_delay: float = 0.4e-9
    alpha_acq: int = 2
    beta_acq: int = 16
    alpha_trk: int = 5
    beta_trk: int = 4
    # 0 writes GEAR_TRK as a word without the field, so the centres stay at 1 + 2q
    units_per_lsb: int = 0
    window: int = 5
    threshold: int = 8
    manual_coarse: int = 32
    manual_fine: int = 128
    cycles: int = 3000
    tracking_cycles: int = 0
    seed: int = 1
    swap_detector: bool = False
    held_decision: int = HELD_DECISION
    settle_band: float = 10e-12
    lock_phase_band: float = 5e-12
    lock_frequency_band: float = 1.0
    dco_white: float = 0.0
    dco_flicker: float = 0.0
    path_sigma: float = 0.0
    path_flicker: float = 0.0
    reference_sigma: float = 0.0
    reference_amplitude: float = 0.0
    reference_frequency: float = 0.0


NOISE_NAMES = ("dco_white", "dco_flicker", "path_sigma", "path_flicker", "reference_sigma",
               "reference_amplitude", "reference_frequency")
NAMES = tuple(item.name for item in fields(Parameters))
INTEGERS = REGISTER_FIELDS + ("cycles", "tracking_cycles", "seed", "held_decision")
FLAGS = ("swap_detector",)


def parameters(**values):
    """Checked Parameters: every name known, every required one given, every number finite."""
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown parameter {', '.join(unknown)}")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")

    checked = {}
    for name, value in values.items():
        if name in FLAGS:
            if not isinstance(value, (bool, np.bool_)):
                raise ValueError(f"{name} must be true or false, got {value!r}")
            value = bool(value)
        elif name in INTEGERS:
            if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
                raise ValueError(f"{name} must be an integer, got {value!r}")
            value = int(value)
        else:
            if (isinstance(value, (bool, np.bool_))
                    or not isinstance(value, (int, float, np.integer, np.floating))):
                raise ValueError(f"{name} must be a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"{name} must be finite, got {value}")
        checked[name] = value
    result = Parameters(**checked)

    # ranges
    for name in ("fine_step", "unit_step"):
        if getattr(result, name) <= 0:
            raise ValueError(f"{name} must be positive, got {getattr(result, name)}")
    for name in ("sigma", "settle_band", "lock_phase_band", "lock_frequency_band",
                 *NOISE_NAMES):
        if getattr(result, name) < 0:
            raise ValueError(f"{name} must not be negative, got {getattr(result, name)}")
    if not 0 <= result.update_delay < REFERENCE / 2:
        raise ValueError(f"update_delay must lie in [0, {REFERENCE / 2:g}) s, "
                         f"got {result.update_delay}")
    if abs(result.balance) >= REFERENCE / 4:
        raise ValueError(f"balance must lie within a quarter period, got {result.balance}")
    if abs(result.balance + result.start_error) >= REFERENCE / 2:
        raise ValueError("the first divided edge must lie within half a period of its "
                         f"reference edge, got {result.balance + result.start_error} s")
    if result.reference_frequency >= 0.5 / REFERENCE:
        raise ValueError("reference_frequency must lie below half the reference, got "
                         f"{result.reference_frequency}")
    if result.cycles < 2 or result.tracking_cycles < 0:
        raise ValueError("cycles must be at least 2 and tracking_cycles not negative")
    if result.held_decision not in (0, 1):
        raise ValueError(f"held_decision is 0 or 1, got {result.held_decision}")
    LoopFilter(**{name: getattr(result, name) for name in REGISTER_FIELDS})
    return result


def linear_dco(parameters):
    """Tank frequency against fine code and proportional units, f_start at the start codes."""
    start = TARGET + parameters.start_frequency_error
    fine_start = parameters.manual_fine
    fine_step = parameters.fine_step
    unit_step = parameters.unit_step

    def frequency(fine, units):
        return start - fine_step * (fine - fine_start) - unit_step * (units - 1)

    return frequency


def weights_dco(fine_zero, weights, unit_step, units_zero=4, fine_top=None, unit_steps=None):
    """Tank frequency from the per-bit weights of a band, fine_zero taken at units_zero units.

    With fine_top, the code-255 frequency, the bank's compression is fitted to it. unit_steps,
    the drop from k to k + 1 units for k = 0 to 7, replaces the single unit_step where given.
    """
    if fine_top is None:
        curve = fine_curve(fine_zero, weights)
    else:
        curve = compressed_curve(fine_zero, weights, fine_top)
    if unit_steps is None:
        if not unit_step > 0:
            raise ValueError(f"unit_step must be positive, got {unit_step}")
        unit_steps = [unit_step] * PROP_UNITS
    unit_steps = np.asarray(unit_steps, dtype=float)
    if unit_steps.shape != (PROP_UNITS,) or not np.all(np.isfinite(unit_steps)):
        raise ValueError(f"unit_steps needs {PROP_UNITS} finite values")
    if np.any(unit_steps <= 0):
        raise ValueError("every unit step must be positive")
    drop = np.concatenate(([0.0], np.cumsum(unit_steps)))

    def frequency(fine, units):
        return float(curve[fine] - (drop[units] - drop[units_zero]))

    return frequency


def centre_steps(unit_steps, beta_trk=1, units_per_lsb=None):
    """Centres that the tracking gear uses and the mean drop of one unit either side of each,
    beta units around it. Without units_per_lsb every centre that holds beta on both sides."""
    unit_steps = np.asarray(unit_steps, dtype=float)
    if unit_steps.shape != (PROP_UNITS,) or np.any(~(unit_steps > 0)):
        raise ValueError(f"unit_steps needs {PROP_UNITS} positive values")
    if units_per_lsb is None:
        if not 1 <= beta_trk <= PROP_UNITS // 2:
            raise ValueError(f"beta_trk must lie from 1 to {PROP_UNITS // 2}, got {beta_trk}")
        centres = np.arange(beta_trk, PROP_UNITS - beta_trk + 1)
    else:
        if not 1 <= units_per_lsb <= 15:
            raise ValueError(f"units_per_lsb must lie from 1 to 15, got {units_per_lsb}")
        beta_trk = track_beta(beta_trk, units_per_lsb)
        centres = beta_trk + np.arange(min(units_per_lsb, PROP_UNITS - 1))
    drop = np.concatenate(([0.0], np.cumsum(unit_steps)))
    return centres, (drop[centres + beta_trk] - drop[centres - beta_trk]) / (2 * beta_trk)


def units_per_lsb(lsb, unit, beta_trk=1, guard=UNITS_PER_LSB_GUARD):
    """GEAR_TRK.units_per_lsb from the smallest fine step and the largest proportional unit.

    The centre climbs N - 1 units across one LSB of the integral and falls back at the carry, so
    the applied frequency keeps falling at the worst carry while (N - 1) unit < lsb. A guard of a
    quarter unit covers the reading error of both. The largest such N is taken, because a smaller
    one leaves a carry whose step exceeds the 2 beta units that the gear toggles, and the loop
    then rides the integral across it.
    """
    for name, value in (("lsb", lsb), ("unit", unit)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, got {value}")
    count = math.floor(lsb / unit - guard) + 1
    return int(min(max(count, 1), PROP_UNITS + 1 - 2 * beta_trk))


@dataclass(frozen=True)
class Repeat:
    """Kick that comes back every reference cycle at the same phase, as excess edge time.

    step is the net shift that one cycle adds, which the loop takes out as a static frequency
    error, and shape the rest at each phase (cycle fraction after the reference edge), of zero
    mean. A run that held it for all time would carry step * t / T + shape.
    """
    phase: np.ndarray
    shape: np.ndarray
    step: float

    def at(self, times):
        times = np.asarray(times, dtype=float)
        cycles = times / REFERENCE
        fraction = cycles - np.floor(cycles)
        return (self.step * cycles
                + np.interp(fraction, self.phase, self.shape, period=1.0))

    def at_instant(self, time):
        """at() for one instant in plain floats, which the loop calls twice a cycle."""
        table = self.__dict__.get("_table")
        if table is None:
            phase = [float(self.phase[-1]) - 1.0] + [float(value) for value in self.phase]
            phase.append(float(self.phase[0]) + 1.0)
            shape = [float(self.shape[-1])] + [float(value) for value in self.shape]
            shape.append(float(self.shape[0]))
            table = (phase, shape)
            object.__setattr__(self, "_table", table)
        phase, shape = table
        cycles = time / REFERENCE
        fraction = cycles - math.floor(cycles)
        index = bisect.bisect_right(phase, fraction) - 1
        weight = (fraction - phase[index]) / (phase[index + 1] - phase[index])
        return self.step * cycles + shape[index] + weight * (shape[index + 1] - shape[index])


@dataclass(frozen=True)
class Kicks:
    """Code-update kicks as excess edge time (positive late) after the update instant.

    unit is the waveform of one proportional unit set, on the lags in time, with the static
    frequency step already taken out, and fine the settled step of each fine bit set. The
    clears have their own waveform and steps; without them a clear is taken as the opposite of
    its set. repeat is the kick of every reference cycle that needs no code change.
    """
    time: np.ndarray
    unit: np.ndarray
    fine: np.ndarray
    clear_time: Optional[np.ndarray] = None
    unit_clear: Optional[np.ndarray] = None
    fine_clear: Optional[np.ndarray] = None
    repeat: Optional[Repeat] = None

    @property
    def span(self):
        if self.clear_time is None:
            return float(self.time[-1])
        return float(max(self.time[-1], self.clear_time[-1]))

    def unit_shift(self, lag):
        return np.interp(lag, self.time, self.unit, left=0.0, right=self.unit[-1])

    def clear_shift(self, lag):
        if self.unit_clear is None:
            return -self.unit_shift(lag)
        return np.interp(lag, self.clear_time, self.unit_clear, left=0.0,
                         right=self.unit_clear[-1])

    def units_shift(self, units, lag):
        """Kick of units set (positive) or cleared (negative) at once, lag after the update."""
        if units > 0:
            return units * self.unit_shift(lag)
        if units < 0:
            return -units * self.clear_shift(lag)
        return 0.0 * np.asarray(lag, dtype=float)

    @property
    def settled_clear(self):
        return -self.unit[-1] if self.unit_clear is None else self.unit_clear[-1]

    def repeat_shift(self, start, end):
        if self.repeat is None:
            return 0.0
        return self.repeat.at_instant(end) - self.repeat.at_instant(start)

    def toggles(self, previous, present):
        """Units set and the summed fine-bit step between two (fine, units) code pairs."""
        flipped = previous[0] ^ present[0]
        cleared = -self.fine if self.fine_clear is None else self.fine_clear
        fine = 0.0
        for bit in range(FINE_BITS):
            if flipped >> bit & 1:
                fine += self.fine[bit] if present[0] >> bit & 1 else cleared[bit]
        return present[1] - previous[1], fine


def _kick_record(time, phase, name):
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.size < 4 or phase.shape != time.shape:
        raise ValueError(f"the {name} record needs at least 4 times and a phase at each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise ValueError(f"the {name} record holds a value that is not finite")
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{name} times must rise strictly from 0 or later")
    return time, phase


def _flat(time, phase, ramp, name):
    tail = time >= time[0] + 2 * (time[-1] - time[0]) / 3
    slope = np.polyfit(time[tail], phase[tail], 1)[0] if np.sum(tail) >= 2 else math.nan
    if not abs(slope) <= 0.25 * ramp:
        raise ValueError(f"the {name} record ends on a slope of {slope:.4g}, not flat against "
                         f"the unit's static ramp of {ramp:.4g} (s/s)")


def _fine_steps(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (FINE_BITS,):
        raise ValueError(f"the {name} kicks need {FINE_BITS} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} kicks hold a value that is not finite")
    return values


def repeat_of(phase, shape, step):
    """Checked repeating kick: phases rising inside one cycle, a shape at each, finite step."""
    phase = np.asarray(phase, dtype=float)
    shape = np.asarray(shape, dtype=float)
    if phase.ndim != 1 or phase.size < 8 or shape.shape != phase.shape:
        raise ValueError("the repeating kick needs at least 8 phases and a value at each")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(shape)) and math.isfinite(step)):
        raise ValueError("the repeating kick holds a value that is not finite")
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise ValueError("repeating kick phases must rise strictly inside [0, 1)")
    return Repeat(phase, shape - float(np.mean(shape)), float(step))


def measured_kicks(time, phase, fine, unit_step, frequency, clear=None, fine_clear=None,
                   repeat=None):
    """Kicks from a bench record of one unit toggle, taken beyond the static ramp
    unit_step / f * t of the unit's frequency step. The record must end flat, which catches a
    record that still holds the ramp, of either sign. clear is the (time, phase) record of the
    unit cleared, held to the same test, fine_clear the settled step of each bit cleared, and
    repeat a checked Repeat."""
    time, phase = _kick_record(time, phase, "kick")
    fine = _fine_steps(fine, "fine")
    ramp = unit_step / frequency
    _flat(time, phase, ramp, "kick")
    clear_time = unit_clear = None
    if clear is not None:
        clear_time, unit_clear = _kick_record(*clear, "clear kick")
        _flat(clear_time, unit_clear, ramp, "clear kick")
    if fine_clear is not None:
        fine_clear = _fine_steps(fine_clear, "fine clear")
    if repeat is not None and not isinstance(repeat, Repeat):
        raise ValueError("the repeating kick must be a Repeat")
    return Kicks(time, phase, fine, clear_time, unit_clear, fine_clear, repeat)


def kick_shift(kicks, events, start, end):
    """Change of the summed kicks between instants start and end, from (instant, units,
    fine step) events in time order, with the repeating kick."""
    shift = kicks.repeat_shift(start, end)
    for instant, units, fine in reversed(events):
        if instant <= start - kicks.span:
            break
        if units:
            shift += kicks.units_shift(units, end - instant) - kicks.units_shift(units,
                                                                                 start - instant)
        if start < instant <= end:
            shift += fine
    return shift


def reference_record(parameters, size):
    """Reference edge n at n T + r_n: the modulation tone plus the seeded white edge noise."""
    p = parameters
    cycles = np.arange(size)
    phase = p.reference_amplitude * np.sin(2 * math.pi * p.reference_frequency * REFERENCE
                                           * cycles)
    if p.reference_sigma > 0:
        phase = phase + np.random.default_rng([p.seed, 3]).normal(0.0, p.reference_sigma, size)
    return phase


def dco_drift_record(parameters, size):
    """Excess edge time that the tank's own frequency noise adds over each period."""
    p = parameters
    noise = FrequencyNoise(p.dco_white, p.dco_flicker)
    if noise.white == 0 and noise.flicker == 0:
        return np.zeros(size)
    deviation = frequency_noise_record(noise, size, REFERENCE, np.random.default_rng([p.seed, 1]))
    return -deviation * REFERENCE / TARGET


def path_record(parameters, size):
    """Edge time that ref_buf and div_out add at the detector: white of rms path_sigma, and
    flicker of one-sided density path_flicker / f (s^2/Hz) up to the Nyquist frequency."""
    p = parameters
    record = np.zeros(size)
    if p.path_sigma > 0:
        record += np.random.default_rng([p.seed, 2]).normal(0.0, p.path_sigma, size)
    if p.path_flicker > 0:
        flicker = FrequencyNoise(0.0, p.path_flicker)
        record += frequency_noise_record(flicker, size, REFERENCE,
                                         np.random.default_rng([p.seed, 4]),
                                         high=PATH_FLICKER_HIGH)
    return record


def divided_edge(start, frequency, changes):
    """Instant at which DIVIDE DCO cycles have elapsed since start.

    frequency holds from start to the first of changes, (time, frequency) pairs in time order.
    """
    remaining = float(DIVIDE)
    time = start
    for change_time, next_frequency in changes:
        if change_time < time:
            raise ValueError(f"code change at {change_time} s lies before {time} s")
        cycles = frequency * (change_time - time)
        if cycles >= remaining:
            break
        remaining -= cycles
        time, frequency = change_time, next_frequency
    if not frequency > 0:
        raise ValueError(f"DCO frequency {frequency} Hz is not positive")
    return time + remaining / frequency


@dataclass
class Run:
    parameters: Parameters
    edge_error: np.ndarray
    decision: np.ndarray
    fine: np.ndarray
    units: np.ndarray
    state: np.ndarray
    locked: np.ndarray
    frequency_error: np.ndarray
    integral_error: np.ndarray
    slip_cycle: Optional[int] = None
    reference: Optional[np.ndarray] = None

    @property
    def cycles(self):
        return self.edge_error.size

    @property
    def phase_error(self):
        return self.edge_error - self.parameters.balance


def warm_start_writes(parameters):
    p = parameters
    return [(MANUAL_CODES, p.manual_coarse | p.manual_fine << 6),
            (GEAR_ACQ, p.alpha_acq | p.beta_acq << 4),
            (GEAR_TRK, p.alpha_trk | p.beta_trk << 4 | p.units_per_lsb << 7),
            (LOCK_CFG, p.window | p.threshold << 4),
            (CTRL, MANUAL_MODE),
            (CTRL, WARM_START)]


def simulate(parameters, dco=None, kicks=None, reference_steps=(), units_per_lsb=None):
    """Loop from the warm start, index 0 being the edge at which acquisition starts.

    reference_steps, pairs (cycles, seconds), each move every reference edge from that many
    cycles after the gear change on by that time. units_per_lsb, where given, goes into the
    GEAR_TRK write of the warm start."""
    p = parameters
    dco = dco or linear_dco(p)
    generator = np.random.default_rng(p.seed)
    size = p.cycles + 1

    edge_error = np.full(size, np.nan)
    decision = np.full(size, -1, dtype=np.int8)
    fine = np.zeros(size, dtype=np.int16)
    units = np.zeros(size, dtype=np.int8)
    state = np.zeros(size, dtype=np.int8)
    locked = np.zeros(size, dtype=bool)
    frequency_error = np.zeros(size)
    integral_error = np.zeros(size)

    # noise records, each on its own seeded stream
    reference = reference_record(p, size)
    drift = dco_drift_record(p, size)
    path = path_record(p, size)

    # register writes with the divider held
    loop_filter = LoopFilter()
    for address, data in warm_start_writes(p):
        if address == GEAR_TRK and units_per_lsb is not None:
            data |= units_per_lsb << 7
        loop_filter.step(p.held_decision)
        loop_filter.write(address, data)

    change_times = [-math.inf]
    change_frequencies = [dco(p.manual_fine, 1)]
    applied_codes = (p.manual_fine, 1)
    events = []
    edge = None
    early = p.held_decision
    last = size
    slip_cycle = gear_cycle = None

    for n in range(size):
        for cycle, moved in reference_steps:
            if gear_cycle is not None and n == gear_cycle + cycle:
                reference[n:] += moved
        codes = loop_filter.step(early)
        if n == 0 and not (codes.state == ACQUIRE and codes.div_rst_n):
            raise RuntimeError("the warm start did not enter acquisition")
        if codes.coarse != p.manual_coarse:
            raise RuntimeError(f"coarse code moved to {codes.coarse} at cycle {n}")
        applied = dco(codes.fine, codes.prop_units)
        update = n * REFERENCE + p.update_delay + reference[n]
        change_times.append(update)
        change_frequencies.append(applied)
        if kicks is not None:
            events.append((update, *kicks.toggles(applied_codes, (codes.fine, codes.prop_units))))
        applied_codes = (codes.fine, codes.prop_units)

        fine[n], units[n], state[n], locked[n] = (codes.fine, codes.prop_units, codes.state,
                                                  codes.locked)
        frequency_error[n] = applied - TARGET
        integral = loop_filter.integral
        integral_error[n] = dco(integral >> FRACTION_BITS, loop_filter.centre(integral)) - TARGET
        if gear_cycle is None and codes.state == TRACK:
            gear_cycle = n
        if n == 0:
            continue

        # divided edge
        if edge is None:
            edge = REFERENCE + p.balance + p.start_error
        else:
            index = bisect.bisect_right(change_times, edge) - 1
            following = divided_edge(edge, change_frequencies[index],
                                     zip(change_times[index + 1:],
                                         change_frequencies[index + 1:]))
            if kicks is not None:
                following += kick_shift(kicks, events, edge, following)
            edge = following + drift[n]
        edge_error[n] = edge - n * REFERENCE
        error = edge_error[n] - reference[n]

        # A phase beyond half a period would be read against the neighbouring reference edge,
        # which this model does not carry, so the run stops there.
        if abs(error - p.balance) >= REFERENCE / 2:
            slip_cycle, last = n, n + 1
            break

        # detector
        noise = generator.normal(0.0, p.sigma) if p.sigma > 0 else 0.0
        early = int(error + path[n] < p.balance + noise)
        if p.swap_detector:
            early = 1 - early
        decision[n] = early

        if p.tracking_cycles and gear_cycle is not None and n - gear_cycle >= p.tracking_cycles:
            last = n + 1
            break

    return Run(p, edge_error[:last], decision[:last], fine[:last], units[:last], state[:last],
               locked[:last], frequency_error[:last], integral_error[:last], slip_cycle,
               reference[:last])


def phase_grid(run, first, last, dco_kicks=None, points=64):
    """Excess edge time x(t) on points instants a reference cycle, cycles first to last - 1.

    Between divided edges the tank runs on the applied codes, with the kicks on top, so
    x(t) = e_m - (1/f0) * integral of (f - f0) from d_m to t + K(t) - K(d_m), d_m being the last
    divided edge at or before t. The tank noise enters the record at the divided edges only.
    """
    p = run.parameters
    if not (2 <= first < last < run.cycles) or points < 2:
        raise ValueError(f"cycles {first} to {last} do not lie inside the run's 2 to "
                         f"{run.cycles - 1}")
    if not np.all(np.isfinite(run.edge_error[first - 1:last + 1])):
        raise ValueError("the run has no divided edge in part of the range")
    reference = run.reference if run.reference is not None else np.zeros(run.cycles)

    cycles = np.arange(first - 2, last + 1)
    updates = cycles * REFERENCE + p.update_delay + reference[cycles]
    slopes = -run.frequency_error[cycles] / TARGET
    drift_at_updates = np.concatenate(([0.0], np.cumsum(slopes[:-1] * np.diff(updates))))

    def drift(times):
        index = np.searchsorted(updates, times, side="right") - 1
        if np.any(index < 0):
            raise ValueError("an instant lies before the first code update of the range")
        return drift_at_updates[index] + slopes[index] * (times - updates[index])

    # kick events of the range and of the cycles before it that have not settled
    if dco_kicks is not None:
        back = int(math.ceil(dco_kicks.span / REFERENCE)) + 1
        start = max(first - 2 - back, 0)
        previous = [(p.manual_fine, 1)] + list(zip(run.fine[:-1].tolist(),
                                                   run.units[:-1].tolist()))
        kick_updates = (np.arange(start, last + 1) * REFERENCE + p.update_delay
                        + reference[start:last + 1])
        toggles = [dco_kicks.toggles(previous[n], (int(run.fine[n]), int(run.units[n])))
                   for n in range(start, last + 1)]
        unit_changes = np.array([units for units, _ in toggles], dtype=float)
        fine_steps = np.array([step for _, step in toggles])
        sets = np.maximum(unit_changes, 0.0)
        clears = np.maximum(-unit_changes, 0.0)

        settled = np.concatenate(([0.0], np.cumsum(sets * dco_kicks.unit[-1]
                                                   + clears * dco_kicks.settled_clear)))
        fine_settled = np.concatenate(([0.0], np.cumsum(fine_steps)))

        # kicks older than back cycles have settled on their last value
        def kick(times):
            latest = np.searchsorted(kick_updates, times, side="right") - 1
            oldest = np.maximum(latest - back, 0)
            total = settled[oldest] + fine_settled[latest + 1]
            for lag in range(back + 1):
                index = latest - lag
                active = index >= oldest
                index = np.where(active, index, 0)
                lags = times - kick_updates[index]
                total += np.where(active, sets[index] * dco_kicks.unit_shift(lags)
                                  + clears[index] * dco_kicks.clear_shift(lags), 0.0)
            if dco_kicks.repeat is not None:
                total = total + dco_kicks.repeat.at(times)
            return total
    else:
        def kick(times):
            return np.zeros_like(times)

    times = (np.arange(first, last)[:, None] * REFERENCE
             + np.arange(points)[None, :] * REFERENCE / points).ravel()
    edges = np.arange(first - 1, last + 1) * REFERENCE + run.edge_error[first - 1:last + 1]
    owner = np.searchsorted(edges, times, side="right") - 1
    if np.any(owner < 0):
        raise ValueError("a grid instant lies before the range's first divided edge")
    anchors = edges[owner]
    values = (run.edge_error[first - 1 + owner] + drift(times) - drift(anchors) + kick(times)
              - kick(anchors))
    return times, values


def first_inside(inside):
    """First index from which every later entry is true, None when the last one is false."""
    inside = np.asarray(inside, dtype=bool)
    if inside.size == 0:
        raise ValueError("no entries")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0
    if outside[-1] == inside.size - 1:
        return None
    return int(outside[-1]) + 1


def longest_run(values):
    longest = current = 0
    previous = None
    for value in values:
        current = current + 1 if value == previous else 1
        previous = value
        longest = max(longest, current)
    return longest


@dataclass
class Summary:
    lock_flag_cycle: Optional[int]
    gear_error_lsb: Optional[float]
    settle_cycle: Optional[int]
    lock_cycle: Optional[int]
    early_count: int
    late_count: int
    pkpk: float
    verdict: bool
    tracking_run: int
    slip_cycle: Optional[int]


def summarize(run):
    p = run.parameters
    phase = run.phase_error
    measured = np.isfinite(phase)

    # gear change
    flags = np.flatnonzero(run.locked)
    lock_flag_cycle = int(flags[0]) if flags.size else None
    gear_error = None
    tracking_run = 0
    if lock_flag_cycle is not None:
        gear_error = -float(run.integral_error[lock_flag_cycle]) / p.fine_step
        tracking = run.decision[lock_flag_cycle:]
        tracking_run = longest_run(tracking[tracking >= 0])

    # settling and lock from the model's own errors
    settle_cycle = first_inside(measured & (np.abs(phase) <= p.settle_band))
    settled = (measured & (np.abs(phase) <= p.lock_phase_band)
               & (np.abs(run.integral_error) <= p.lock_frequency_band * p.fine_step))
    lock_cycle = first_inside(settled)

    # verdict over the last cycles
    last = slice(max(run.cycles - VERDICT_CYCLES, 0), run.cycles)
    decisions = run.decision[last]
    errors = run.edge_error[last]
    early_count = int(np.sum(decisions == 1))
    late_count = int(np.sum(decisions == 0))
    if errors.size == VERDICT_CYCLES and np.all(np.isfinite(errors)):
        pkpk = float(np.max(errors) - np.min(errors))
    else:
        pkpk = math.inf
    verdict = (run.slip_cycle is None and early_count >= VERDICT_DECISIONS
               and late_count >= VERDICT_DECISIONS and pkpk < VERDICT_PKPK)
    return Summary(lock_flag_cycle, gear_error, settle_cycle, lock_cycle, early_count,
                   late_count, pkpk, verdict, tracking_run, run.slip_cycle)


def tracking_gain(unit_step, beta_trk, sigma):
    """Linearised loop gain g = beta dt sqrt(2/pi) / sigma of the tracking gear."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive for a linearised gain, got {sigma}")
    if not unit_step > 0:
        raise ValueError(f"unit_step must be positive, got {unit_step}")
    shift = DIVIDE / (TARGET - unit_step) - DIVIDE / TARGET
    return min(beta_trk, 1) * shift * math.sqrt(2 / math.pi) / sigma


def bandwidth(gain):
    """3 dB frequency of H(z) = g z^-2 / (1 - z^-1 + g z^-2), the linearised loop."""
    if not 0 < gain < 1:
        raise ValueError(f"gain must lie in (0, 1), got {gain}")

    def excess(frequency):
        z = np.exp(2j * np.pi * frequency * REFERENCE)
        return abs(gain / (z * z - z + gain)) - math.sqrt(0.5)

    grid = np.linspace(1e3, 0.5 / REFERENCE, 5000)
    values = np.array([excess(frequency) for frequency in grid])
    below = np.flatnonzero(values < 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no 3 dB point for gain {gain}")
    return brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1.0)


@dataclass(frozen=True)
class LinearLoop:
    """Tracking gear linearised around lock, one sample a reference cycle.

    The decision s = +1 (early) is replaced by -K v + q, with v the edge error against the
    reference, the path noise and the detector noise, K = sqrt(2/pi)/sigma_v for a Gaussian v and
    q white of variance 1 - 2/pi. A decision read on edge n + 1 lowers the tank by
    F = unit s + fine 2^-alpha sum(s), applied from the update instant, so
    (z^2 - z) X = (T/f0) (rho z^-1 + 1 - rho) F with rho = (update delay - balance)/T, and
    G = X/S. With L = K G the output is
    X = (L (R - P + W) + G Q + N)/(1 + L), N being the tank's own edge-time noise.
    """
    unit_step: float
    fine_step: float
    alpha: int
    rho: float
    sigma: float
    path_sigma: float = 0.0
    reference_sigma: float = 0.0
    noise: FrequencyNoise = FrequencyNoise(0.0, 0.0)
    path_flicker: float = 0.0

    def plant(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * REFERENCE)
        lowering = self.unit_step + self.fine_step * 2.0 ** -self.alpha / (1 - 1 / z)
        return REFERENCE / TARGET * (self.rho / z + 1 - self.rho) * lowering / (z * z - z)

    def densities(self, frequency):
        """One-sided densities of the edge noise at the detector, the paths' flicker included
        (s^2/Hz), q (1/Hz) and the tank's free-running edge time (s^2/Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        white = (2 * REFERENCE * (self.sigma ** 2 + self.path_sigma ** 2
                                  + self.reference_sigma ** 2)
                 + self.path_flicker / frequency)
        quantization = 2 * REFERENCE * (1 - 2 / math.pi)
        z = np.exp(2j * np.pi * frequency * REFERENCE)
        tank = (REFERENCE / TARGET) ** 2 * self.noise.density(frequency) / np.abs(1 - 1 / z) ** 2
        return white, quantization, tank

    def gain(self, iterations=200):
        """Detector gain K, with sigma_v solved together with the loop's own error."""
        frequency = np.geomspace(1.0, 0.5 / REFERENCE, 20001)
        white, quantization, tank = self.densities(frequency)
        plant = self.plant(frequency)
        sigma_v = math.sqrt(self.sigma ** 2 + self.path_sigma ** 2 + self.reference_sigma ** 2)
        if not sigma_v > 0:
            raise ValueError("the linearised loop needs noise at the detector")
        for _ in range(iterations):
            gain = math.sqrt(2 / math.pi) / sigma_v
            error = ((white + np.abs(plant) ** 2 * quantization + tank)
                     / np.abs(1 + gain * plant) ** 2)
            updated = math.sqrt(np.trapezoid(error, frequency))
            if abs(updated - sigma_v) <= 1e-6 * sigma_v:
                return math.sqrt(2 / math.pi) / updated
            sigma_v = 0.5 * (sigma_v + updated)
        raise ValueError("the detector gain of the linearised loop did not converge")

    def transfer(self, frequency, gain=None):
        gain = self.gain() if gain is None else gain
        open_loop = gain * self.plant(frequency)
        return open_loop / (1 + open_loop)

    def peaking_db(self, gain=None, points=4001):
        """Largest |H| in dB up to the Nyquist frequency, 0 where |H| never exceeds 1."""
        frequency = np.geomspace(1e4, 0.5 / REFERENCE, points)
        peak = float(np.max(np.abs(self.transfer(frequency, gain))))
        return max(20 * math.log10(peak), 0.0)

    def contributions(self, frequency, gain=None):
        """Output edge-time density (s^2/Hz) of the white edge noise, q and the tank."""
        gain = self.gain() if gain is None else gain
        plant = self.plant(frequency)
        white, quantization, tank = self.densities(frequency)
        closed = 1 / (1 + gain * plant)
        return {"white": np.abs(gain * plant * closed) ** 2 * white,
                "quantization": np.abs(plant * closed) ** 2 * quantization,
                "tank": np.abs(closed) ** 2 * tank}

    def output_density(self, frequency, gain=None):
        return sum(self.contributions(frequency, gain).values())

    def jitter(self, low, high, points=20001):
        frequency = np.geomspace(low, high, points)
        return math.sqrt(np.trapezoid(self.output_density(frequency), frequency))

    def bandwidth(self, points=4001):
        frequency = np.geomspace(1e4, 0.5 / REFERENCE, points)
        return three_db(frequency, np.abs(self.transfer(frequency)))


def tracking_reach(fine_step, unit_step, alpha_trk=5, beta_trk=1):
    """Frequency error in LSB that tracking removes within one run of RUN_LIMIT decisions."""
    return RUN_LIMIT / (1 << alpha_trk) + min(beta_trk, 1) * unit_step / fine_step


@dataclass
class Outcome:
    fine_step: float
    unit_step: float
    start_error: float
    start_frequency_error: float
    window_cycles: int
    reach: float
    summary: Summary

    @property
    def passed(self):
        s = self.summary
        return s.lock_flag_cycle is not None and s.lock_cycle is not None and s.verdict

    @property
    def total(self):
        s = self.summary
        return max(s.lock_cycle, s.lock_flag_cycle) if self.passed else math.inf

    @property
    def acquisition(self):
        if self.summary.lock_flag_cycle is None:
            return math.inf
        return self.summary.lock_flag_cycle - self.window_cycles

    @property
    def tracking(self):
        return self.total - self.summary.lock_flag_cycle if self.passed else math.inf

    @property
    def gear_error(self):
        error = self.summary.gear_error_lsb
        return math.inf if error is None else abs(error)

    @property
    def inside_reach(self):
        return self.gear_error <= self.reach / 2


def worst(items, key):
    """The item with the largest key, the first one of equal keys."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick from")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def sweep_case(case):
    values, corner, start_error, start_frequency_error, seed = case
    p = parameters(**values, fine_step=corner[0], unit_step=corner[1], start_error=start_error,
                   start_frequency_error=start_frequency_error, seed=seed)
    return Outcome(corner[0], corner[1], start_error, start_frequency_error, 1 << p.window,
                   tracking_reach(corner[0], corner[1], p.alpha_trk, p.beta_trk),
                   summarize(simulate(p)))


def sweep(values, corners, start_errors, start_frequency_errors, pool=None):
    """Outcomes of every corner, start error and start frequency error, one seed a case."""
    cases = [(values, corner, float(start_error), float(offset), seed)
             for seed, (corner, start_error, offset)
             in enumerate(itertools.product(corners, start_errors, start_frequency_errors))]
    if not cases:
        raise ValueError("the sweep holds no case")
    if pool is None:
        return [sweep_case(case) for case in cases]
    return pool.map(sweep_case, cases, chunksize=16)


@dataclass
class Candidate:
    gears: dict
    outcomes: list

    @property
    def failures(self):
        return sum(not outcome.passed for outcome in self.outcomes)

    @property
    def outside_reach(self):
        return sum(not outcome.inside_reach for outcome in self.outcomes)

    def worst(self, name):
        return worst(self.outcomes, lambda outcome: getattr(outcome, name))

    @property
    def mean_total(self):
        return float(np.mean([outcome.total for outcome in self.outcomes]))

    @property
    def rank(self):
        return (self.failures, self.outside_reach, self.worst("total").total,
                self.worst("gear_error").gear_error, self.mean_total)


def choose(values, corners, start_errors, start_frequency_errors, grid, workers=1):
    """Candidates of grid, fewest failed runs and gear errors outside half the reach first.

    Ties go to the smaller worst total, then the smaller worst gear error, then the smaller
    mean total.
    """
    candidates = []
    pool = Pool(workers) if workers > 1 else None
    try:
        for gears in grid:
            outcomes = sweep({**values, **gears}, corners, start_errors, start_frequency_errors,
                             pool)
            candidates.append(Candidate(gears, outcomes))
    finally:
        if pool is not None:
            pool.close()
            pool.join()
    candidates.sort(key=lambda candidate: candidate.rank)
    return candidates


def write_record(run, path):
    lines = ["cycle edge_error_ps decision fine units state locked frequency_error_khz"]
    for n in range(run.cycles):
        error = run.edge_error[n] * 1e12
        lines.append(f"{n} {error:.4f} {run.decision[n]} {run.fine[n]} {run.units[n]} "
                     f"{run.state[n]} {int(run.locked[n])} {run.frequency_error[n] / 1e3:.3f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameter_file(path):
    with open(path) as handle:
        try:
            values = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: expected an object of parameter names")
    return values


def cycle_text(value):
    return "none" if value is None or value == math.inf else str(value)


def print_run(summary):
    s = summary
    print(f"lock_flag_cycle = {cycle_text(s.lock_flag_cycle)}")
    gear = "none" if s.gear_error_lsb is None else f"{s.gear_error_lsb:.3f}"
    print(f"gear_error_lsb = {gear}")
    print(f"settle_cycle = {cycle_text(s.settle_cycle)}")
    print(f"lock_cycle = {cycle_text(s.lock_cycle)}")
    print(f"early_count = {s.early_count}")
    print(f"late_count = {s.late_count}")
    print(f"edge_pkpk_ps = {s.pkpk * 1e12:.3f}")
    print(f"tracking_run = {s.tracking_run}")
    print(f"slip_cycle = {cycle_text(s.slip_cycle)}")
    print(f"locked = {int(s.verdict)}")


def print_choice(candidate, values, corners):
    gears = candidate.gears
    for name in ("alpha_acq", "beta_acq", "window", "threshold"):
        print(f"{name} = {gears[name]}")
    print(f"window_cycles = {1 << gears['window']}")
    print(f"runs = {len(candidate.outcomes)}")
    print(f"mean_total_cycles = {candidate.mean_total:.0f}")
    print(f"failed_runs = {candidate.failures}")
    print(f"gear_error_outside_half_reach = {candidate.outside_reach}")

    for name in ("acquisition", "tracking", "total"):
        outcome = candidate.worst(name)
        print(f"budget_{name}_cycles = {cycle_text(getattr(outcome, name))}")
        print(f"budget_{name}_start_error_ps = {outcome.start_error * 1e12:.0f}")
        print(f"budget_{name}_corner_khz = {outcome.fine_step / 1e3:g}/{outcome.unit_step / 1e3:g}")
        print(f"budget_{name}_start_frequency_error_khz = "
              f"{outcome.start_frequency_error / 1e3:g}")
    settle = worst(candidate.outcomes, lambda outcome: outcome.summary.settle_cycle
                   if outcome.summary.settle_cycle is not None else math.inf)
    print(f"settle_cycles = {cycle_text(settle.summary.settle_cycle)}")
    print(f"settle_start_error_ps = {settle.start_error * 1e12:.0f}")

    errors = np.array([outcome.summary.gear_error_lsb for outcome in candidate.outcomes
                       if outcome.summary.gear_error_lsb is not None])
    gear = candidate.worst("gear_error")
    print(f"gear_error_mean_lsb = {errors.mean():.3f}" if errors.size else
          "gear_error_mean_lsb = none")
    print(f"gear_error_worst_lsb = {gear.summary.gear_error_lsb:.3f}"
          if gear.summary.gear_error_lsb is not None else "gear_error_worst_lsb = none")
    print(f"gear_error_worst_start_error_ps = {gear.start_error * 1e12:.0f}")

    # linearised tracking gain and bandwidth
    beta_trk = values.get("beta_trk", Parameters.beta_trk)
    for fine_step, unit_step in corners:
        gain = tracking_gain(unit_step, beta_trk, values["sigma"])
        label = f"{fine_step / 1e3:g}_{unit_step / 1e3:g}"
        print(f"tracking_gain_linearised_{label} = {gain:.3f}")
        print(f"tracking_bw_linearised_mhz_{label} = {bandwidth(gain) / 1e6:.2f}")


def option(name):
    return "--" + name.replace("_", "-")


def add_parameter_options(parser, names):
    for name in names:
        if name in FLAGS:
            parser.add_argument(option(name), action="store_true", default=None)
        elif name in INTEGERS:
            parser.add_argument(option(name), type=int)
        else:
            parser.add_argument(option(name), type=float)


def given(arguments, names):
    values = {}
    if arguments.parameters:
        values.update(read_parameter_file(arguments.parameters))
        foreign = sorted(set(values) - set(names))
        if foreign:
            raise ValueError(f"{arguments.parameters}: {', '.join(foreign)} cannot be set here")
    for name in names:
        value = getattr(arguments, name, None)
        if value is not None:
            values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop",
                                     description="sampled loop model of the PLL")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="one run from the warm start")
    run_parser.add_argument("--parameters", help="JSON object of parameter values")
    run_parser.add_argument("--record", help="per-cycle record file")
    add_parameter_options(run_parser, NAMES)

    sweep_names = [name for name in NAMES if name not in
                   ("fine_step", "unit_step", "start_error", "start_frequency_error", "seed",
                    "alpha_acq", "beta_acq", "window", "threshold")]
    choose_parser = commands.add_parser("choose", help="acquisition gear and lock window")
    choose_parser.add_argument("--parameters", help="JSON object of parameter values")
    choose_parser.add_argument("--corner", nargs=2, type=float, action="append",
                               metavar=("FINE_STEP", "UNIT_STEP"))
    choose_parser.add_argument("--start-errors", nargs=3, type=float,
                               default=[-300e-12, 1.2e-9, 50e-12],
                               metavar=("FIRST", "LAST", "STEP"))
    choose_parser.add_argument("--start-frequency-errors", nargs="+", type=float,
                               default=[-100e3, -50e3, 0.0, 50e3, 100e3])
    choose_parser.add_argument("--alpha-acq", nargs="+", type=int, default=[1, 2, 3])
    choose_parser.add_argument("--beta-acq", nargs="+", type=int, default=[4, 5, 6, 8])
    choose_parser.add_argument("--window", nargs="+", type=int, default=[8, 9])
    choose_parser.add_argument("--threshold", nargs="+", type=int, default=[4, 8, 16])
    choose_parser.add_argument("--workers", type=int, default=1)
    choose_parser.add_argument("--show", type=int, default=5)
    add_parameter_options(choose_parser, sweep_names)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            values = given(arguments, NAMES)
            run = simulate(parameters(**values))
            if arguments.record:
                write_record(run, arguments.record)
            print_run(summarize(run))
            return 0
        return run_choose(arguments, sweep_names)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def run_choose(arguments, names):
    values = given(arguments, names)
    for name in ("balance", "sigma"):
        if name not in values:
            raise ValueError(f"missing parameter {name}")
    values.setdefault("cycles", 5000)
    values.setdefault("tracking_cycles", 600)

    corners = arguments.corner or [(55e3, 6e3), (55e3, 12e3), (74e3, 8.5e3), (125e3, 12e3)]
    first, last, step = arguments.start_errors
    if not step > 0 or last < first:
        raise ValueError("start errors need FIRST <= LAST and a positive STEP")
    start_errors = first + step * np.arange(int(round((last - first) / step)) + 1)
    if arguments.workers < 1:
        raise ValueError("workers must be at least 1")

    grid = []
    for alpha, beta, window, threshold in itertools.product(
            arguments.alpha_acq, arguments.beta_acq, arguments.window, arguments.threshold):
        grid.append(dict(alpha_acq=alpha, beta_acq=beta, window=window, threshold=threshold))
    parameters(**values, **grid[0], fine_step=corners[0][0], unit_step=corners[0][1],
               start_error=float(start_errors[0]))

    candidates = choose(values, corners, start_errors, arguments.start_frequency_errors, grid,
                        arguments.workers)
    for candidate in candidates[:arguments.show]:
        gears = candidate.gears
        print(f"# alpha_acq {gears['alpha_acq']} beta_acq {gears['beta_acq']} "
              f"window {gears['window']} threshold {gears['threshold']}: "
              f"failed {candidate.failures}, outside half reach {candidate.outside_reach}, "
              f"worst total {cycle_text(candidate.worst('total').total)}, worst gear error "
              f"{candidate.worst('gear_error').gear_error:.3f} LSB")
    best = candidates[0]
    print_choice(best, values, corners)
    if best.failures or best.outside_reach:
        print("error: no candidate passes every run with its gear error inside half the reach",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
