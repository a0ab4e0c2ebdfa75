pll closed loop on transistors
.include header.spice
.include cells.spice
.include cells/dco.spice
.include cells/div32.spice
.include cells/code_reg.spice
.include cells/pll_analog.spice
.include benches/loop_supplies.spice
.include loop_full_values.spice
.include benches/loop_reference_step.spice
.include benches/loop_pll.spice
.include benches/loop_logic.spice

.save v(ref_clk) v(div_out) v(xpll.bb_q) v(early) v(locked) v(clk_out) v(state0) v(state1)
+ v(state2) v(xpll.outp) v(xpll.outn) v(xpll.div_rst_n) v(xpll.f0) v(xpll.f1) v(xpll.f2)
+ v(xpll.f3) v(xpll.f4) v(xpll.f5) v(xpll.f6) v(xpll.f7) v(xpll.p0) v(xpll.p1) v(xpll.p2)
+ v(xpll.p3) v(xpll.p4) v(xpll.p5) v(xpll.p6) v(xpll.p7) i(vi_dco) i(vi_div) i(vi_clk)
+ i(vi_ref) i(vi_reg) v(step_select)
.tran {step} {stop} 0 {step}
.end
