# Gear change needed a 512-cycle lock window

## What failed

A single gear change from acquisition to tracking could not be set for a fast acquisition. A sampled loop around `model/filter.py` put the centre code at the gear change a mean of 1.90 LSB from the needed code with GEAR_ACQ alpha 2 beta 16 and a 32-cycle window, the reset gears of `rtl/pll_ctrl.sv` (`doc/failures/rtl_gear_change_mean.md`). The tracking gear reaches one proportional unit, about an eighth of a fine LSB, on either side of its centre, and its integral moves 1/32 LSB a cycle, so it then ran one-sided for many cycles. In the loop model (`model/loop.py`) a search of 988 acquisition settings found 21 that kept the error inside half the tracking reach at every corner, all with a 512-cycle window. The chosen one, alpha 2 beta 5, reached the lock figure after 2069 reference cycles (20.7 µs) in its worst run (`doc/blocks/loop_model.rst`).

## Cause

The window mean is the needed code plus the phase that the acquisition limit cycle gains over the window, divided by the window length and the edge shift of one LSB held for a cycle. With beta 16 and a 32-cycle window this lands 1 to 2 LSB off. The error falls only with a longer window or a smaller beta, and both slow acquisition. The window sum also left out half a quarter LSB of the bank centre, which put the new integral an eighth of an LSB below the mean frequency applied (`doc/failures/loop_model_window_mean_offset.md`).

## Fix

The acquisition gear runs in stages. Stage k uses beta >> 2k and an integral step of 2^-(alpha + 2k) LSB, saturated at one fraction bit. A window that passes in acquisition steps to the next stage, with the integral set to the window mean, until beta >> 2(k + 1) is zero, and from the last stage the gear changes to tracking. Each mean only has to land within the reach of the next, four times smaller, proportional step. The mean now adds 512 in the 12 fraction bits (half a quarter LSB).

The loop model was run with the staged logic over the corners 55/6, 55/12, 74/8.5 and 125/12 kHz (fine step and unit), start errors from -0.33 to +0.83 ns in 40 ps steps and start frequency errors of -100 to +100 kHz in 50 kHz steps, 600 runs with GEAR_ACQ alpha 2 beta 16, a 16-cycle window, threshold 6, GEAR_TRK alpha 5 beta 1 and a balance offset of 42 ps. Every run passed the lock verdict, both noiseless and with 0.1 ps of detector noise. The lock figure came after 65 to 449 cycles noiseless (median 185) and 65 to 465 cycles with noise (median 177). The gear-change error has a mean of +0.05 LSB and reaches 0.91 LSB, and 112 (noiseless) and 117 (noise) of the 600 runs still change gear more than half the tracking reach from the needed code. The longest run of equal decisions after a gear change is 44. `benches/loop_behav_tb.sp` with these acquisition settings locks 810 ns after the warm start at tt (`doc/blocks/pll_ctrl.rst`).
