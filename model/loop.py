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
                          MANUAL_CODES, RUN_LIMIT, TRACK, LoopFilter, centre)

REFERENCE = 10e-9
DIVIDE = 32
TARGET = DIVIDE / REFERENCE

# div32 holds its output high in reset, so the detector reads early until the first edge
HELD_DECISION = 1

VERDICT_CYCLES = 32
VERDICT_DECISIONS = 8
VERDICT_PKPK = 40e-12

WARM_START = 0b0111
REGISTER_FIELDS = ("alpha_acq", "beta_acq", "alpha_trk", "beta_trk", "window", "threshold",
                   "manual_coarse", "manual_fine")
REQUIRED = ("fine_step", "unit_step", "balance", "sigma", "start_error")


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
    for name in ("sigma", "settle_band", "lock_phase_band", "lock_frequency_band"):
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
            (GEAR_TRK, p.alpha_trk | p.beta_trk << 4),
            (LOCK_CFG, p.window | p.threshold << 4),
            (CTRL, WARM_START)]


def simulate(parameters, dco=None):
    """Loop from the warm start, index 0 being the edge at which acquisition starts."""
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

    # register writes with the divider held
    loop_filter = LoopFilter()
    for address, data in warm_start_writes(p):
        loop_filter.step(p.held_decision)
        loop_filter.write(address, data)

    change_times = [-math.inf]
    change_frequencies = [dco(p.manual_fine, 1)]
    edge = None
    early = p.held_decision
    last = size
    slip_cycle = gear_cycle = None

    for n in range(size):
        codes = loop_filter.step(early)
        if n == 0 and not (codes.state == ACQUIRE and codes.div_rst_n):
            raise RuntimeError("the warm start did not enter acquisition")
        if codes.coarse != p.manual_coarse:
            raise RuntimeError(f"coarse code moved to {codes.coarse} at cycle {n}")
        applied = dco(codes.fine, codes.prop_units)
        change_times.append(n * REFERENCE + p.update_delay)
        change_frequencies.append(applied)

        fine[n], units[n], state[n], locked[n] = (codes.fine, codes.prop_units, codes.state,
                                                  codes.locked)
        frequency_error[n] = applied - TARGET
        integral = loop_filter.integral
        integral_error[n] = dco(integral >> FRACTION_BITS, centre(integral)) - TARGET
        if gear_cycle is None and codes.state == TRACK:
            gear_cycle = n
        if n == 0:
            continue

        # divided edge
        if edge is None:
            edge = REFERENCE + p.balance + p.start_error
        else:
            index = bisect.bisect_right(change_times, edge) - 1
            edge = divided_edge(edge, change_frequencies[index],
                                zip(change_times[index + 1:], change_frequencies[index + 1:]))
        edge_error[n] = edge - n * REFERENCE

        # A phase beyond half a period would be read against the neighbouring reference edge,
        # which this model does not carry, so the run stops there.
        if abs(edge_error[n] - p.balance) >= REFERENCE / 2:
            slip_cycle, last = n, n + 1
            break

        # detector
        noise = generator.normal(0.0, p.sigma) if p.sigma > 0 else 0.0
        early = int(edge_error[n] < p.balance + noise)
        if p.swap_detector:
            early = 1 - early
        decision[n] = early

        if p.tracking_cycles and gear_cycle is not None and n - gear_cycle >= p.tracking_cycles:
            last = n + 1
            break

    return Run(p, edge_error[:last], decision[:last], fine[:last], units[:last], state[:last],
               locked[:last], frequency_error[:last], integral_error[:last], slip_cycle)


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
