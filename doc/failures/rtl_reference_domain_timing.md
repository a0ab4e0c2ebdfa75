# The reference domain misses 10 ns at the slow corner

## What failed

`make timing` maps `rtl/pll_ctrl.sv` onto sky130_fd_sc_hd at ss_100C_1v60 and times it at 10 ns with a 1.05 late derate. On the logic of commit 96d70a2 the worst rising-to-rising path was 29.9 ns, the half-cycle path from the falling-edge capture flop 22.5 ns against 5 ns, and 222 of the 336 endpoints of `clk` failed (`doc/records/timing_before.txt`). The `d8` counter missed 2.5 ns by 0.87 ns. On the generic netlist `early` reached the `prop` output through 54 levels.

## Cause

Every decision of a cycle hung off `early` and off the window that ended in it: the sign sum and run length went through the window verdict into the state, and from there into the integral, the codes and the divider reset, all within half a cycle. The `d8` counter was one 13-bit incrementer at 400 MHz.

## Fix

The window and move verdicts are registered and act on the next edge, the logic forms a next state for each value of `early` from its registers alone and `early` only selects between them, and the `d8` count is a 4-bit prescaler with registered carries into two short counters. `early` now reaches every output through at most 5 levels of the generic netlist, and the `d8` domain closes with 0.07 ns to spare at ss (`doc/records/timing_after.txt`). The reference domain itself still misses: its worst path of 28.0 ns runs from the state register through the stage's step, the integral's adder and clamp, the centre's product and the thermometer code, and carries single-cell fanouts of several ns because the target neither buffers nor places. That path needs a further register stage or a buffered netlist, which has not been made.
