# First lock window after the release counted two edges short

## What failed

Compared with the window length ±1 in every window, the lock detector's count of `div_out` edges fails the first window after a warm start when the divider's first edge comes one cycle after the release. The sequence testbench (`tests/cases/sequence_tb.sv`, case timeout) gives 30 edges in that 32-cycle window, and a copy of `rtl/pll_ctrl.sv` without the allowance below stays in acquisition there. A divider that starts late is normal here: the reset's first edge spreads over about 0.7 ns after the release (`div_reset_first_edge_late.md`), and an edge just after a reference edge falls in the next cycle.

## Cause

The count crosses into the reference domain through two flip-flops, so the count that a window adds up covers the cycles two edges before its own. The entry cycle is discarded, and the first counted cycle adds the edges of the cycle before the release, in which the divider was held. Of the window's 32 cycles only 31 had the divider running, and a late first edge takes away one more.

## Fix

The first window after an entry into acquisition (warm start or search) expects one edge fewer than its length, still ±1. Every later window expects its full length. The case timeout keeps the late divider, and the mutation that drops the allowance is caught (`doc/blocks/pll_ctrl.rst`).
