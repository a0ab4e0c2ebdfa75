* reference through 50 ohm with 100 ps edges, enable and reset
rref ref_source ref_in 50
ven en_source 0 {vdd}
ren en_source en 1k
vreset reset_source 0 pwl(0 0 {reset} 0 {reset_end} {vdd})
rreset reset_source rst_n 1k

xpll ref_in clk_out early d8 div_out ref_clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd en rst_n
+ vdd_dco vdd_div vdd_clk vdd_ref vdd_reg 0 pll_analog

* adc sampling-switch load
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* the divider's reset is held through the operating point, which it would otherwise stall. The
* tank's common mode and the tail start at their means in oscillation at these codes, as the dco
* deck read them, because the tail's gate charge moves with them onto the filtered nbias, which the
* bias's fast-charge pulse absorbs only in a start from en: from vdd/2 and 0.45 V the tank at
* ss_hot fell 2 MHz over 150 ns and nbias kept 8 mV, from its means it settled within 10 ns with 2 mV.
.ic v(xpll.outp)={tank_plus} v(xpll.outn)={tank_minus} v(xpll.div_rst_n)=0 v(xpll.xdco.xcore.tail)={tail}
