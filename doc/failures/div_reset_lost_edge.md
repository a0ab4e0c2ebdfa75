# Stage 1 can lose an input edge when the release meets a clk edge

## What failed

In `benches/div_reset_tb.sp` at tt, the last release phase of the halving (163.879 ps) put the first rising edge of out 672 ps after the next reference edge, one input cycle later than the latest edge at every other phase (360 ps). The bench counted 30 clk edges to the wrapping edge where 28 or 29 are allowed, and the run failed. A scan in 0.002 ps steps found this outcome from 163.878 to 163.898 ps, between phases that count 28 and 29 correctly, so the window is about 0.02 ps of the 312.5 ps input cycle. The same outcome appears with `div32` built only from `div2_tspc`, which loses the edge at 166.373 and 166.378 ps at tt, so it does not come from `div2_tspc_clear`. Neither ss_hot nor ff_cold met it at their 22 phases.

## Cause

At these phases the clk edge rises about 160 ps after `rst_n` crosses vdd/2 at the port, while the precharge of x2 in stage 1 has only just started. x2 stops near 0.9 V and x3 settles near mid-rail. The TSPC stage has no regenerative node, so the intermediate level is carried from x3 through x1 to x2 at the next edges instead of being resolved. Stage 1 then made a runt on q1 of about 1 V that stage 2 did not take, and one input edge was lost. The counter itself stays correct, and every later period is 32 cycles.

## Fix

Not fixed. The release is asynchronous to the input clock, so such a window always exists, and its outcome here is a first edge one input cycle (312.5 ps) later than the normal window. Two changes would make it much rarer: releasing stage 1 from a regenerative flop clocked by the input clock, which moves the decision into a latch with most of a cycle to resolve and always releases stage 1 while clk is high, or a reset in stage 1 that leaves a static, regenerative state. Both change stage 1, whose toggle margin at ss_hot is 0.9 GHz.
