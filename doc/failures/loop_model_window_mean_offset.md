# Gear change set the integral one unit below the mean applied code

## What failed

The loop model (`model/loop.py`, which runs `model/filter.py`) at a fine step of 74 kHz with a unit of exactly an eighth of an LSB. Over 300 runs with random start errors and start frequency errors, GEAR_ACQ alpha 3 beta 4 and a window of 128 cycles, the integral that the gear change set was on average 0.126 LSB below the code that the frequency needed, with a spread of 0.09 LSB (one standard deviation). With the chosen gears the mean offset is -0.12 to -0.135 LSB at the corners where the unit is near an eighth of an LSB.

## Cause

The sum register of `rtl/pll_ctrl.sv` adds 4 · fine + integral[11:10] each counted cycle, in quarter LSB. The bank applies that integral with a centre of 1 + 2 · integral[11:10] units, which is the quarter plus half a quarter (one unit, an eighth of an LSB). The window mean therefore lies one unit below the mean code applied during the window, and the integral set from it applies that lower code on average.

## Fix

The logic now adds half a quarter LSB (512 in the integral's 12 fraction bits) to the window mean before the clamp, in `rtl/pll_ctrl.sv` and `model/filter.py` alike, and the filter test's gear-change cases were worked again with it.
