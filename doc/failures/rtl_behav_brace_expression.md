# Edge error of the behavioural loop never wrapped onto the reference period

## What failed

The first run of `benches/loop_behav_tb.sp` with the held divider reported `acquire_terr_ps = -90068`, the loop never locked, and the divided-period count stayed near 1e-16 after the divider had been released.

## Cause

ngspice pastes a braced expression into a B-source without parentheses around it. `v(x)/{1e12*tref}` became `v(x)/1e12*(1e-08)`, so the wrap of the edge error and the count of divided periods divided by 1e12 and then multiplied by 1e-8. The expanded deck (`listing expand`) shows the pasted text. A braced single parameter is pasted inside parentheses and is safe. The earlier deck's `d8` wave had the same fault in `/{0.25*tref}`, which went unseen because the logic does not use `d8`.

## Fix

The products are parameters of their own (`tref_ps`, `tgrid_ps`), and the B-sources name them in braces. Every braced expression left in a B-source of the deck is a single parameter.
