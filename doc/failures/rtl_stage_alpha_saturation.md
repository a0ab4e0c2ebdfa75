# Saturated stage shift gave an integral step to alpha 13 to 15

## What failed

The first version of the acquisition stages saturated the integral shift GEAR_ACQ.alpha + 2k at 12 for every alpha. `tests/test_loop_model.py::test_limit_cycle_of_fixed_proportional_step` then failed. It runs a proportional-only loop with alpha 15, which had given a step of 4096 >> 15 = 0, and with the saturation the integral moved one fraction bit a cycle. The integral fell below 128.0 on the first late decision, and the fine codes took 119 and 135 as well as the expected 120 and 136.

## Cause

The saturation keeps the later stages from losing their integral step when alpha + 2k passes 12, but it also turned the register values 13 to 15, which had meant no integral step, into a step of one fraction bit in stage 0. An acquisition gear without an integral could no longer be set.

## Fix

An alpha above 12 keeps a step of 0 in every stage, and only alpha 0 to 12 saturate at 12 as the stages raise the shift. The `step_floor` case of `tests/test_filter.py` checks the saturation (alpha 11, a step of one fraction bit in stage 1), and the `no_integral` case checks alpha 13.
