# The loop model and the blocks bench read the kick record and the carry case differently

## What failed

The first run of `model.blocks` on the parameters that the `blocks` bench measured stopped at every corner. It expected the unit's kick record to hold the static ramp of the unit's frequency step and failed on a flat record. The bench writes the edge shift beyond that ramp. At tt the carry case then placed 3.2 GHz inside the largest step of the fitted curve at fine code 15, below the integral's clamp of 16, so acquisition could never reach it.

## Cause

The model and the bench were written side by side against a key list that did not say whether the ramp was in the record. The carry case searched the whole fine range rather than the codes that the clamp lets the integral reach.

## Fix

`measured_kicks` takes the record beyond the ramp, as the bench writes it, and fails when the record's last third still carries a slope of a quarter of the ramp or more. `carry_case` looks for the largest step only between the clamp's codes, which puts it at the 127 to 128 carry at tt.
