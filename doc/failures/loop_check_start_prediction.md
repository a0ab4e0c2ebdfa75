# Check run started 51 ps from where its pre-run said

## What failed

The first check run at tt placed its reference from the divided edges of a cheaper run of the same deck at fixed codes, with the code register's flip-flops replaced by their drivers. The check run's divided edge came 51 ps earlier than that run predicted, so all ten released decisions were early and the check failed for want of a late one.

## Cause

The two decks start the preset tank alike but take different time steps in its first 60 ns, and the tank's phase at the divider's release differs by about a sixth of a cycle. The first divided edge follows that phase.

## Fix

The check run measures its own held divided edges. Its control block stops two cycles before the filter is released, predicts the divided edge of the first acting reference edge from the last held period, and shifts the reference's phase by altering the DC source that sets it, then resumes. The start error is now 3.6 to 3.7 ps against the intended 3 ps at tt.
