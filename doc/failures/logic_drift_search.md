# Slow drift ran band searches in place of band moves

## What failed

The logic bench's drift cases (`drift_up`, `drift_down`) warm-start 30 LSB from the clamp that a drift of ±30 MHz/ms runs into. Each reached one band move and then started a band search, `drift_up` after 35,875 cycles and `drift_down` after 36,739.

## Cause

The RTL counts the integral's clamp occupancy for the band move only in acquisition. In tracking the integral rides into its clamp, the phase runs off, and the tracking test declares loss of lock. The loop reacquires and moves the band, but at this drift the next loss comes within 1 ms of the first, and a second loss within 1 ms starts a new search.

## Fix

The clamp occupancy is now counted in tracking as well, and a 64-cycle window with 16 or more cycles on a clamp moves the band. A tracking loop on its clamp still holds the phase with its proportional unit for a few tens of cycles, with the integral on the clamp on about half of them, so the 48 of acquisition would come too late. A move in tracking is taken ahead of a loss of lock in the same cycle, clears `locked` without `lol` or the relock timer, and counts the new band before acquisition, as every move now does.

That was not enough. At 30 MHz/ms the integral (1/32 LSB a step) follows the drift only with a sign sum of about 38 over each 256-cycle tracking window, and the threshold of 48 declared loss of lock in mid-band on sums of 53 to 61 (model, seeds 14 and 15). Two such losses within 1 ms still started a search. The tracking threshold is now 96. In the logic bench `drift_up` and `drift_down` each made 4 moves, one band the way of the drift, and relocked after each, with no search and no `cal_fail`.
