# Reset bench could not see a wrong first period

## What failed

`benches/div_reset_tb.sp` counted the first divided period from the second toggle of q1 to the first out edge and compared it with the same span one period later. With q1 toggling on time, that span one period later is the first span plus the second period minus 32 cycles, so the first count always read 64 minus the second count. It read 32 for the reset state in which every stage holds q high, and it would have read 32 for any other state as well.

A second version traced each out edge back to the q1 edge that wrapped the counter and took its index from the time since the second q1 crossing. At ss_hot it failed its measure at one release phase (311.584 ps), and at tt a similar version counted 28 at a phase where the first edge came one input cycle late.

## Cause

The first formula measured the second period twice. In the second version, a release that meets a clk edge can leave stage 1 near mid-rail for over an input cycle. q1 then makes a runt or late crossings (at ss_hot a runt reached 1.48 V), so the index of a q1 crossing is not the number of input edges.

## Fix

The bench now traces each out edge back through q5, q4, d8, q2 and q1 to the clk edge that wrapped the counter, and counts clk edges from the first clk rise after `rst_n` crosses vdd/2. That count is 28 when stage 1 takes that clk rise and 29 when the rise comes too soon after the release, and every phase that counts 29 must have its first clk rise sooner after the release than every phase that counts 28. The second period must hold exactly 32 clk edges. With `div32` built only from `div2_tspc` (state 31), the bench counted 33 and 32 clk edges at the two phases tried at tt and failed, as it should.
