# Loop bench's check run read a divided period of 33 tank cycles at ss_hot

## What failed

`signoff sim signoff/pll.toml loop --corner ss_hot` on the code of commit 3ef1d8b with the loop's transistor decks at reltol 1e-4 and vntol 1e-11 printed `check_count_errors = 1`: the second divided period after the divider's release held 33 tank edges, the others 32.

## Cause

The count took the tank's rising zero crossings inside [d_k, d_k+1). In that run the divided edges fell within 0.3 ps of a tank crossing (div_out at 112.825 ns, the tank at 112.8253 ns and 122.8253 ns, div_out again at 122.826 ns), so a fraction of a picosecond of the divider's delay decided whether a crossing was counted in one period or the next. Every tank period in that span was 312.5 ps: the divider had counted 32.

## Fix

`edges.cycle_counts` counts between boundaries half a tank period from the divided edges' mean lag behind a tank crossing (a circular mean, so lags near zero and near a whole period average correctly), where no crossing lies. A divider that adds or drops a cycle moves its edge by a whole tank period and still reads 33 or 31. Tests: divided edges 0.3 ps either side of a crossing by turns read 32 in every period, lags of 1, 156 and 311 ps read 32, and a divider that adds one cycle and drops one reads 33 and 31 with the edges 0.2 ps before or after the crossings.
