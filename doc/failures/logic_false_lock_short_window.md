# Lock declared 114 MHz off in the acquisition gear

## What failed

The logic bench's calibration-failure case (`benches/logic_cases.py`, `calibration_failure`) runs a cold start on a parameter set whose lowest band is 3.315 GHz. The search ends in band 63, and `locked` rose 4032 cycles after the enable with the DCO 114.7 MHz (3.6 %) above 3.2 GHz, then again at cycle 4512. The integral never sat at its clamp long enough for the band move, so `cal_fail` never rose, and the second loss of lock started a new search.

## Cause

In acquisition the lock window is LOCK_CFG.window (32 cycles at reset). A DCO 3.6 % fast gives 33.1 divided edges in 32 reference cycles, which the div_out count test accepts as its length ±1. The detector then beats at 3.6 MHz, about 28 reference cycles a period, so the sign sum of a window stays near zero and no run reaches 16. Every test of the window passes. Over a window of N cycles the count test can only see a frequency error above about 3.2 GHz / N, which is 100 MHz for 32 cycles and 12.5 MHz for the 256-cycle tracking window.

## Fix

`doc/failures/rtl_count_test_short_window.md` describes the same false lock and leaves the acquisition test as it is, because the search lands within half a band step and the tracking test loses a false lock within its first window. When no band reaches 3.2 GHz the search ends far off, and the false lock then keeps the integral from its clamp: the loop cycles through lock, loss and a new search, and `cal_fail` never rises. The `locked` flag also rises while the DCO is far more than 1 MHz off, which the bench checks on every cycle. The fix is not made here, because the logic is another branch's. A count test that resolves 1 MHz needs about 3200 reference cycles of div_out or 800 of d8 (four d8 edges a divided period). One way is a last acquisition window of 1024 cycles whose d8 count must equal 4096 ±1 (±0.8 MHz), taken with the d8 counter that the search already has.
