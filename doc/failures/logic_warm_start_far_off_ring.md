# Warm start 14 MHz off rings to the acquisition limit

## What failed

The logic bench's case `no_lock_far_off` warm-starts the tt plant one band up at fine 239, 14 MHz below 3.2 GHz and beyond the fine reach of that band, and requires lock within 6000 cycles. The logic sets `cal_fail` at the 20 µs acquisition limit, 2002 cycles after the warm start, with `locked` never high. The case's rule had been widened to "lock or `cal_fail`" when this was first seen, and it is back to lock.

## Cause

A warm start has no band count, so acquisition starts from MANUAL.fine with the full frequency error. The first stage's proportional term is about 1 MHz, and beyond it acquisition rings as a cold start did before the preset from the count (`logic_cold_start_acquisition_ring.md`). The integral does not sit on a clamp long enough in any 64-cycle move window to move the band before the time-out.

## Fix

None yet. The case stays as a listed miss. Counting the band first on a warm start, as after a move, would give the preset and the reach test that the cold start has.
