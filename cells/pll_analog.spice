.subckt pll_analog ref_in clk_out early d8 div_out ref_clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd en rst_n vdd_dco vdd_div vdd_clk vdd_ref vdd_reg vss

* reference and detector
xref ref_in ref_clk vdd_ref vss ref_buf
xpd ref_clk div_out div_outb bb_q bb_qb vdd_ref vss bbpd_saff
* falling-edge capture, read by the logic on the next rising edge
xcap ref_clk bb_q rst_n vss vss vdd_ref vdd_ref early sky130_fd_sc_hd__dfrtn_1

* code register and line drivers beside the banks, one clock branch
xreg ref_clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n vdd_reg vss code_reg

* oscillator
xdco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd_dco vss dco

* divider path
xdbuf outp outn div_clk vdd_div vss div_buf
xdiv div_clk div_rst_n d8 div_out div_outb vdd_div vss div32

* output clock into the adc sampling switch
xobuf outp outn en clk_out vdd_clk vss clk_buf

* wire estimates
cw_ref ref_clk vss 60f
cw_divout div_out vss 8f
cw_divoutb div_outb vss 8f
cw_early early vss 5f
cw_div_rst div_rst_n vss 10f
cw_clkout clk_out vss 20f
cw_c0 c0 vss 6f
cw_c1 c1 vss 6f
cw_c2 c2 vss 6f
cw_c3 c3 vss 6f
cw_c4 c4 vss 6f
cw_c5 c5 vss 6f
cw_f0 f0 vss 6f
cw_f1 f1 vss 6f
cw_f2 f2 vss 6f
cw_f3 f3 vss 6f
cw_f4 f4 vss 6f
cw_f5 f5 vss 6f
cw_f6 f6 vss 6f
cw_f7 f7 vss 6f
cw_p0 p0 vss 6f
cw_p1 p1 vss 6f
cw_p2 p2 vss 6f
cw_p3 p3 vss 6f
cw_p4 p4 vss 6f
cw_p5 p5 vss 6f
cw_p6 p6 vss 6f
cw_p7 p7 vss 6f
.ends pll_analog
