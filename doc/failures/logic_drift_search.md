# Slow drift ran band searches in place of band moves

## What failed

The logic bench's drift cases (`drift_up`, `drift_down`) warm-start 30 LSB from the clamp that a drift of ±30 MHz/ms runs into. Each reached one band move and then started a band search, `drift_up` after 35,875 cycles and `drift_down` after 36,739.

## Cause

The RTL counts the integral's clamp occupancy for the band move only in acquisition. In tracking the integral rides into its clamp, the phase runs off, and the tracking test declares loss of lock. The loop reacquires and moves the band, but at this drift the next loss comes within 1 ms of the first, and a second loss within 1 ms starts a new search.

## Fix

Not made here, because the logic is another branch's. Counting clamp occupancy in tracking too, with the band move keeping `locked` through the re-centring, moves the band before the lock is lost.
