#!/usr/bin/env python3
"""Spread of the model's reference-step settling over starts near a settling run's.

Moves the start frequency in steps of 1.5 kHz and the first step by 0, 3 and 6 cycles, and
prints, for one step and for the mean of the loop bench's eight, the range of the settling and
the largest difference between two starts as a share of the smaller."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edges  # noqa: E402
import loop  # noqa: E402
from model import loop as loop_model  # noqa: E402

FREQUENCY_STEPS = np.arange(-4, 5) * 1.5e3
SHIFTS = (0, 3, 6)


def spread(values):
    """Range of a set of settling times, and the largest difference of two as a share of the
    smaller, in %."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise edges.MeasurementError("a spread needs two or more positive settling times")
    return float(values.min()), float(values.max()), float(100 * np.ptp(values) / values.min())


def settling(case, unit_step, shift=0, cycles=loop.STEP_CYCLES):
    """The model's mean settling of the steps on cycles moved by shift, on a settling run's start
    with unit_step in place of its unit and the logic's units_per_lsb read from its own unit
    (None where a step never reaches its balance point)."""
    units = loop.units_per_lsb([case["fine_step"]], [case["unit_step"]])
    values = loop_model.parameters(**{"update_delay": 0.35e-9, **case, "unit_step": unit_step},
                                   sigma=0.0, cycles=1500, **loop.GEARS)
    return loop.model_step(values, [cycle + shift for cycle in cycles], units=units)[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", type=Path, help="json of settling-run starts by corner")
    parser.add_argument("--unit", action="append", default=[], metavar="CORNER=HZ",
                        help="unit step to use in place of the case's")
    args = parser.parse_args()
    cases = json.loads(args.cases.read_text())
    units = {corner: float(value) for corner, value in
             (item.split("=", 1) for item in args.unit)}
    for corner, case in cases.items():
        unit_step = units.get(corner, case["unit_step"])
        for name, cycles in (("one", loop.STEP_CYCLES[:1]), ("eight", loop.STEP_CYCLES)):
            found = [settling({**case, "start_frequency_error":
                               case["start_frequency_error"] + moved}, unit_step, shift, cycles)
                     for moved in FREQUENCY_STEPS for shift in SHIFTS]
            if None in found:
                raise edges.MeasurementError(f"{corner}: a start gave no settling for the steps "
                                             f"on {list(cycles)}")
            low, high, share = spread(found)
            print(f"{corner} {name}: {len(found)} starts, {low:.2f} to {high:.2f} cycles, "
                  f"largest difference {share:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
