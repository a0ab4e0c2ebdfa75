# Lock declared 114 MHz off in the acquisition gear

## What failed

The logic bench's calibration-failure case (`benches/logic_cases.py`, `calibration_failure`) runs a cold start on a parameter set whose lowest band is 3.315 GHz. The search ends in band 63, and `locked` rose 4032 cycles after the enable with the DCO 114.7 MHz (3.6 %) above 3.2 GHz, then again at cycle 4512. The integral never sat at its clamp long enough for the band move, so `cal_fail` never rose, and the second loss of lock started a new search.

## Cause

In acquisition the lock window is LOCK_CFG.window (32 cycles at reset). A DCO 3.6 % fast gives 33.1 divided edges in 32 reference cycles, which the div_out count test accepts as its length ±1. The detector then beats at 3.6 MHz, about 28 reference cycles a period, so the sign sum of a window stays near zero and no run reaches 16. Every test of the window passes. Over a window of N cycles the count test can only see a frequency error above about 3.2 GHz / N, which is 100 MHz for 32 cycles and 12.5 MHz for the 256-cycle tracking window.

## Fix

The count of the band that the search keeps is now read at the entry into acquisition. A count more than 8 from 2048 (12.5 MHz) lies beyond the fine range of every parameter set, so the band does not enter acquisition: at band 0 or 63 the state goes to fail, otherwise the band moves by one and is counted again, which counts as a move. In `calibration_failure` the search ends in band 63 with the DCO about 115 MHz fast, and `cal_fail` rises 3927 cycles after the enable, on the edge after the seventh count, with `locked` never high.

A warm start from MANUAL codes that far off has no count, and in the model it still declared lock at 100 and 120 MHz. In acquisition the edge errors of the windows since the entry must now also add up to -1, 0 or +1, and a window that takes the sum beyond that fails and returns the loop to stage 0. A slipping loop reaches the limit every window or two and never passes three windows in a row, while a locked loop stays within one edge. Warm starts 15 to 300 MHz off in steps of 15 MHz, both signs, never raised `locked` in the model. A count of `div_out` over 256 cycles before lock would also have caught it, but it would delay every lock by at least 256 cycles, including the transistor loop's settling run, whose length is capped at 450 cycles.
