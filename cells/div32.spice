.subckt div32 clk rst_n d8 out outb vdd vss

* five toggle stages
* Stage 3 resets with q low, a count of 27 in this down counter, so out first rises 28 clk edges
* after the release and lands near the detector's balance point.
xstage1 clk rst_n q1 qb1 vdd vss div2_tspc
xstage2 q1 rst_n q2 qb2 vdd vss div2_tspc
xstage3 q2 rst_n d8 qb3 vdd vss div2_tspc_clear
xstage4 d8 rst_n q4 qb4 vdd vss div2_tspc
xstage5 q4 rst_n q5 qb5 vdd vss div2_tspc

* complementary outputs
xoutput q5 out outb vdd vss div_out

* wire estimates
cw_clk clk vss 4f
cw_q1 q1 vss 3f
cw_q2 q2 vss 3f
cw_d8 d8 vss 5f
cw_q4 q4 vss 3f
cw_q5 q5 vss 2f
cw_out out vss 5f
cw_outb outb vss 5f
cw_rst rst_n vss 4f

.ends div32
