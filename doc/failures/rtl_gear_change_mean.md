# Window mean at the gear change left the tracking gear one-sided

## What failed

`benches/loop_behav_tb.sp` at tt with the centred eighth-LSB proportional bank (10 kHz a unit), the window mean at the gear change and the deck's earlier gears (GEAR_ACQ alpha 3 beta 12, a lock window of 32 cycles, GEAR_TRK alpha 5 beta 4). The loop locked 970 ns after entering acquisition, but the gear change applied fine 130 with 8 units, 130.90 in fine steps, where the loop needed 131.97. The tracking gear then swung the edge error between about +7.6 and -5.8 ps over some 150 cycles, and the last 32 cycles gave 2 early and 30 late decisions. The run reported `behav_locked = 0`.

## Cause

The mean of the codes applied over a window equals the code that the loop needs plus the phase that the window gains, divided by the window length and the edge shift of one LSB held for a cycle (0.24 ps). With beta_acq 12 the acquisition limit cycle moves the edge by about 3 ps a cycle and by several ps within each of its short periods, so the result depends on where the window cuts it. Adjacent 32-cycle windows of this run averaged 131.85, 131.12 and 130.82. The tracking gear reaches one unit (0.13 LSB) on each side of its centre, and the rest is left to the integral at 1/32 LSB a cycle while the phase runs off.

## Fix

The behavioural bench uses beta_acq 8 and a lock window of 64 cycles, and then passes with 16 early and 16 late decisions over the last 32 cycles.

A sampled loop of the same deck around `model/filter.py` (run in the run folder, not a test) repeated the failed run's lock cycle and codes. Over start errors from -100 to +100 ps and frequency errors from -600 to +600 kHz, it put the centre code at the gear change a mean of 1.90 LSB from the needed code with alpha 2 beta 16 and 32 cycles (the transistor loop's gears), 1.44 LSB with alpha 3 beta 12 and 32 cycles, 0.35 LSB with alpha 3 beta 8 and 64 cycles, and 0.23 LSB with alpha 3 beta 12 and 128 cycles. The largest errors, up to 9.7 LSB, came from windows that passed while the loop was still slewing, which the div_out count test of the lock detector is meant to stop. The window length and beta_acq of the silicon setting must be chosen in the loop model against this error.
