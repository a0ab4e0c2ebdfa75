# Reset bench counted 31 input cycles at the release boundary

## What failed

The first version of `benches/div_reset_tb.sp` counted the input cycles of the first divided period from the first toggle of stage 1 after the release. At tt it reported 31.89 cycles at one of the 16 grid phases and 31.27 and 31.19 cycles at two of the phases found by halving, within 0.4 ps of the release phase where the first `out` edge moves by one input cycle. The first `out` edge itself came on time at those phases.

## Cause

When `rst_n` rises just before a rising clk edge, x2 in stage 1 is only partly precharged when the edge arrives, and x3 falls slowly. The first toggle of q1 then came up to 254 ps late (tt), but it resolved before the next clk edge and every later toggle was on time. A count that starts at the first toggle reads that delay as most of a lost cycle.

## Fix

The count now starts at the second toggle of q1 and is compared with the same span one period later, and the lateness of the first toggle is printed separately. All 22 phases at each corner now count exactly 32 input cycles in the first and second periods. The latest first toggle was 254 ps at tt, 240 ps at ss_hot and 207 ps at ff_cold, all within one input cycle of 312.5 ps.

That count of 32 cycles in both periods at every phase was later found to be no check of the first period, because the bench took the first period as 64 less the second (`div_reset_count.md`). The bench now traces each edge back stage by stage.
