* logic and its warm-start register master. The model loop_ctrl_cosim, with the logic's
* plusargs, comes from the deck's values file.
.include benches/ctrl_bridge.spice
xcontrol ref_clk rst_n early d8 div_out cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd locked cal_fail state0 state1 state2
+ ctrl_bridge rline=1k
cw_locked locked 0 2f
cw_cal_fail cal_fail 0 2f
cw_state0 state0 0 2f
cw_state1 state1 0 2f
cw_state2 state2 0 2f
