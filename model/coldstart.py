"""Lock time from the sequencer's release, band search included, through the logic and plant."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from typing import Optional

import numpy as np

from model.filter import CTRL, FRACTION_BITS, SEARCH, START, LoopFilter
from model.loop import REFERENCE, TARGET, Parameters, first_inside, worst
from model.plant import UPDATE_DELAY, Codes, Dco, Plant, dco_parameters, load

COLD_START = 0b0011
LIMIT_US = 80.0

# the divider reset's spread of start errors against the balance point
START_ERRORS = (-0.29e-9, 0.0, 0.3e-9, 0.6e-9, 0.87e-9, 1.2e-9)

CYCLES = 12000
TRACKING_CYCLES = 512


@dataclass
class ColdRun:
    start_error: float
    release: int
    bands: list
    phase_error: np.ndarray
    integral_error: np.ndarray
    state: np.ndarray
    locked: np.ndarray
    lock_cycle: Optional[int]

    @property
    def lock_time_us(self):
        if self.lock_cycle is None:
            return math.inf
        return (self.lock_cycle - self.release) * REFERENCE * 1e6


def cold_start(dco, start_error=0.0, seed=1, cycles=CYCLES, tracking_cycles=TRACKING_CYCLES,
               **plant_options):
    """One cold start: enable written, then one step of the logic and plant a reference cycle.

    Lock is the first cycle from which the phase error stays within the loop model's phase band
    and the integral's frequency within its band of fine steps, to the end of the run, which
    stops tracking_cycles after the gear first reached tracking with lock held. plant_options
    go to the Plant, for example the bias's start-up error.
    """
    plant = Plant(dco, seed=seed, start_error=start_error, **plant_options)
    logic = LoopFilter()
    fine_step = dco.fine_step(dco.band)

    phase = np.full(cycles, np.nan)
    integral_error = np.full(cycles, np.nan)
    state = np.zeros(cycles, dtype=np.int8)
    locked = np.zeros(cycles, dtype=bool)
    bands = []
    early, release, tracked, end = 1, None, 0, cycles
    carried = []

    for n in range(cycles):
        edge = n * REFERENCE

        # divided rising edges since the last reference edge, then the detector on this one
        found = carried + plant.edges(edge + UPDATE_DELAY)
        carried = [item for item in found if item.time > edge]
        d8 = sum(1 for item in found if item.d8 and item.time <= edge)
        div = sum(1 for item in found if item.div_out == 1 and item.time <= edge)
        decision = plant.decide(edge)

        codes = logic.step(early, d8, div)
        if n == 0:
            logic.write(CTRL, COLD_START)
        plant.apply(edge + UPDATE_DELAY, Codes(codes.coarse, codes.fine, codes.prop_units,
                                               codes.div_rst_n, codes.bias_en, codes.dco_en))
        early = decision

        if release is None and codes.state == START:
            release = n
        if codes.state == SEARCH and (not bands or bands[-1] != codes.coarse):
            bands.append(codes.coarse)
        state[n], locked[n] = codes.state, codes.locked

        # the edge of the last reference edge, now that its half period has been generated
        if n:
            phase[n - 1] = plant.edge_error(edge - REFERENCE) - dco.balance
        integral = logic.integral
        if plant.running and codes.div_rst_n:
            integral_error[n] = (dco.frequency(codes.coarse, integral >> FRACTION_BITS,
                                               logic.centre(integral)) - TARGET) / fine_step

        tracked = tracked + 1 if codes.locked else 0
        if tracked >= tracking_cycles:
            end = n + 1
            break

    if release is None:
        raise RuntimeError("the logic never left the off state")
    # the last cycle's edge is not generated yet
    end -= 1
    inside = (np.abs(phase[:end]) <= Parameters.lock_phase_band) & (
        np.abs(integral_error[:end]) <= Parameters.lock_frequency_band)
    lock_cycle = first_inside(inside) if tracked >= tracking_cycles else None
    return ColdRun(start_error, release, bands, phase[:end], integral_error[:end], state[:end],
                   locked[:end], lock_cycle)


def worst_cold_start(parameters, start_errors=START_ERRORS, seed=1):
    """The cold start with the longest lock time over the start errors, each with its own seed.

    parameters is a parameter set as the blocks bench writes it, as a path, a JSON object or a
    checked Dco.
    """
    if isinstance(parameters, Dco):
        dco = parameters
    elif isinstance(parameters, (str, os.PathLike)):
        dco = load(parameters)
    else:
        dco = dco_parameters(parameters)
    if not start_errors:
        raise ValueError("no start error to run")
    runs = [cold_start(dco, start_error, seed + index)
            for index, start_error in enumerate(start_errors)]
    return worst(runs, lambda run: run.lock_time_us)


def lock_time_us(parameters, start_errors=START_ERRORS, seed=1):
    """Worst lock time in µs over the start errors, infinite where a start never locks."""
    return worst_cold_start(parameters, start_errors, seed).lock_time_us


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.coldstart",
                                     description="lock time of a cold start")
    parser.add_argument("parameters", help="parameter set (JSON) as the blocks bench writes it")
    arguments = parser.parse_args(argv)
    try:
        run = worst_cold_start(arguments.parameters)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = run.lock_time_us
    print(f"lock_time_us = {time:.2f}")
    print(f"lock_time_start_error_ps = {run.start_error * 1e12:.0f}")
    print(f"search_bands = {' '.join(str(band) for band in run.bands)}")
    return 0 if time <= LIMIT_US else 1


if __name__ == "__main__":
    sys.exit(main())
