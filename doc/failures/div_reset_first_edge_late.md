# First divided edge 1 to 2 ns after the reference edge

## What failed

With every `div32` stage reset with q high, out first rose 32 input cycles after the release. In `benches/div_reset_tb.sp` (schematic) the first rising edge of out came 1.30 to 1.61 ns after the reference edge that follows the release at tt, 1.81 to 2.12 ns at ss_hot and 0.96 to 1.27 ns at ff_cold. The detector balances near +42 ps, so the loop would have started acquisition with a phase error of 1 to 2 ns.

## Cause

The reset state made the first divided period exactly 32 input cycles long, as if the divider released and switched out without delay. The reference flop and the buffer take 0.29 to 0.48 ns to raise `rst_n` at the `div32` port, and the ripple from the clk edge that wraps the counter to out takes 0.86 to 1.41 ns. Neither was counted in the reset state, and together they came to 1.15 to 1.90 ns, or 4 to 6 input cycles.

## Fix

Stage 3 (the d8 tap) now uses `div2_tspc_clear`, which holds q low in reset, while the other four stages still hold q high. The ripple counter counts down, so the reset state is 27 and out first rises 28 input cycles after the release. Every later period is still 32 cycles. The first edge now lands between -0.29 and +0.87 ns of the next reference edge over the three corners and every release phase that passes (`div_reset_tb`, schematic). One phase at tt loses an input edge in stage 1 and lands at +0.67 ns (`div_reset_lost_edge.md`). Stage 3 was chosen because a clear state in stage 2 or stage 4 would shorten the first period by 2 or 8 cycles, and a clear stage 1 would load the only stage that runs at the full input rate.
