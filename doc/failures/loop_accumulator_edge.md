# Settling run's divided edge wandered with the time step

## What failed

The first settling runs gave edge errors that jumped by up to 170 ps from cycle to cycle, where the phase accumulator moved smoothly. With a softer edge the divided edge still moved by ±5 ps against the accumulator's whole cycles, and its mean delay changed by 160 ps with the edge's shape.

## Cause

The step opens up to 200 ps between events in this deck. At the default reltol the simulator accepted a step that jumped across the behavioural edge, and then integrated the transistor stage of `div_out` with large errors.

## Fix

The settling deck runs at reltol 3e-5, which holds the divided edge to 0.4 ps of the accumulator's whole cycles whatever the step's phase (0.1 ps at 1e-5 for 30 % more CPU, 10 ps at 1e-4, over 200 ps at the default). The bench prints the spread of that delay (`settling_accumulator_spread_fs`).
