# The lock verdict's window held the last reference step's slew

## What failed

The `loop` bench runs of commit 5f229ad, the first with eight reference steps, stopped once the last step had reached its balance point, about 15 cycles after it. The lock verdict's last 32 cycles therefore held that step's one-sided slew. At tt they read 8 early and 24 late decisions and a peak-to-peak of 1.37 ps. Eight is the least that the verdict passes, so the run locked by one decision.

## Cause

The stop rule of the single step, which came 70 cycles before the end of the run, was kept when the steps moved to the end of the run.

## Fix

The last 32 cycles must start 40 cycles or more after the last step (`VERDICT_GAP` in `benches/loop.py`, printed as `settling_verdict_clear`), and the run goes on until they do, about 55 cycles more. The settling deck now reaches 1,100 cycles. In the clean-clone CI run of commit 2f9e627, the verdict read 15 / 17, 16 / 16 and 16 / 16 early and late decisions at tt, ss_hot and ff_cold, with peak-to-peak values of 0.27, 0.26 and 0.29 ps.
