# Stopping the reference moved the tank by 20 kHz

## What failed

The first unit measurement on transistors read 12.6 kHz, where the dco bench's deck gave 8.5 kHz. The frequency after all eight units were switched on kept falling for 30 ns.

## Cause

The tank run's reference ended two cycles before the units were switched on. Without reference edges the time steps no longer shortened every 10 ns, and trap's frequency warping moved the simulated tank by about 20 kHz. Part of the rest came from reading the one-unit frequency partly while the divider was still held in reset, which shifts the tank by about 5 kHz through its input load.

## Fix

The tank run's reference runs to the end, and both readings are taken with the divider running. The unit then reads 8.8 kHz, 3 % above the dco deck's figure. The check run reads its held frequency after the release as well.
