* bridges between the analog deck and loop_ctrl; outputs are analog lines behind rline
* The input bridges have no unknown band, because a clock that passes through x reaches Icarus
* as two rising edges and clocks the logic twice.
.subckt ctrl_bridge clk rst_n early d8 div_out c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n
+ locked cal_fail state0 state1 state2 rline=1k
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
ain [clk rst_n early d8 div_out] [clk_d rst_n_d early_d d8_d div_out_d] ctrl_adc
acontrol [clk_d rst_n_d early_d d8_d div_out_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d div_rst_n_d
+ locked_d cal_fail_d state2_d state1_d state0_d]
+ loop_ctrl_cosim
aout [c0_d c1_d c2_d c3_d c4_d c5_d f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d div_rst_n_d
+ locked_d cal_fail_d state0_d state1_d state2_d]
+ [c0_v c1_v c2_v c3_v c4_v c5_v f0_v f1_v f2_v f3_v f4_v f5_v f6_v f7_v p0_v p1_v p2_v p3_v p4_v p5_v p6_v p7_v div_rst_n_v
+ locked_v cal_fail_v state0_v state1_v state2_v] ctrl_dac
rc0 c0_v c0 {rline}
rc1 c1_v c1 {rline}
rc2 c2_v c2 {rline}
rc3 c3_v c3 {rline}
rc4 c4_v c4 {rline}
rc5 c5_v c5 {rline}
rf0 f0_v f0 {rline}
rf1 f1_v f1 {rline}
rf2 f2_v f2 {rline}
rf3 f3_v f3 {rline}
rf4 f4_v f4 {rline}
rf5 f5_v f5 {rline}
rf6 f6_v f6 {rline}
rf7 f7_v f7 {rline}
rp0 p0_v p0 {rline}
rp1 p1_v p1 {rline}
rp2 p2_v p2 {rline}
rp3 p3_v p3 {rline}
rp4 p4_v p4 {rline}
rp5 p5_v p5 {rline}
rp6 p6_v p6 {rline}
rp7 p7_v p7 {rline}
rdiv_rst_n div_rst_n_v div_rst_n {rline}
rlocked locked_v locked {rline}
rcal_fail cal_fail_v cal_fail {rline}
rstate0 state0_v state0 {rline}
rstate1 state1_v state1 {rline}
rstate2 state2_v state2 {rline}
.ends ctrl_bridge
