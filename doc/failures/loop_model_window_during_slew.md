# Lock window passed while the loop was still slewing

## What failed

The loop model (`model/loop.py`) with GEAR_ACQ alpha 2 beta 12, a lock window of 128 cycles and threshold 8, at a fine step of 74 kHz, a unit of 8.5 kHz, a start error of +50 ps and a start frequency error of +50 kHz. The first window passed at cycle 129 and the gear change set the integral 1.99 LSB below the code that the frequency needed. The tracking gear then ran one decision for 114 cycles in a row and the phase had not settled within ±5 ps after 400 tracking cycles. Over start errors from -300 ps to +1.2 ns, this setting left gear-change errors of up to 2.0 LSB, the largest at start errors of ±50 ps.

## Cause

The window mean equals the needed code plus the phase that the window gains, divided by the window length and the edge shift of one LSB held for a cycle. A small start error is slewed out in fewer than 16 cycles, so the window that holds the slew has no run over the limit. Its sign sum is 2^alpha times the change of the integral over the window, which is small, so the window passes with the slew inside it. The slew that a passing window can hold is about 16 beta LSB-cycles of proportional term plus 136 · 2^-alpha of integral, so the error can reach (16 beta + 136 · 2^-alpha) / window LSB, 1.8 LSB for this setting.

## Fix

The acquisition gear and the window are chosen together in the model against the gear-change error. Alpha 2, beta 5, a window of 512 cycles and threshold 8 keep the worst error at 0.26 LSB over the corners, against a tracking reach of 0.6 to 0.72 LSB. The fastest settings of the search (beta 9 to 10 with windows of 32 cycles, worst lock at 897 cycles) leave errors up to 1.4 LSB. A lock detector that also checked the phase slope over the window (the div_out count at a finer grain) would let a shorter window pass only after the slew.
