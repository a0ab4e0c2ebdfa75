# Lock window longer than the acquisition time-out

## What failed

With the acquisition time-out of 2000 filter cycles in `rtl/pll_ctrl.sv`, the 10,000-cycle comparison of the logic with its model (`tests/test_filter_model.py`) went to the fail state 2000 cycles after its second warm start instead of changing gear. That configuration used LOCK_CFG window 11, a window of 2048 cycles.

## Cause

Every acquisition stage ends on a lock window that passes, so lock takes at least as many windows as there are stages. A window of 2048 cycles is longer than the whole time-out, and with the reset gear (three stages) any window of 1024 cycles or more cannot lock before it.

## Fix

The comparison now uses a window of 256 cycles in that configuration. The register still accepts the longer windows, and `doc/blocks/pll_ctrl.rst` states the bound. The time-out itself follows the specification's 20 µs of acquisition. The time-out restarts at every band move, whose count of the new band takes 533 cycles.
