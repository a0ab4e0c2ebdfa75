pll held at fixed codes on transistors
.include header.spice
.include cells.spice
.include cells/dco.spice
.include cells/div32.spice
.include benches/loop_tank_register.spice
.include cells/pll_analog.spice
.include benches/loop_supplies.spice
.include loop_tank_values.spice
.include benches/loop_pll.spice

.param c0={coarse-2*floor(coarse/2)} c1={floor(coarse/2)-2*floor(coarse/4)} c2={floor(coarse/4)-2*floor(coarse/8)}
.param c3={floor(coarse/8)-2*floor(coarse/16)} c4={floor(coarse/16)-2*floor(coarse/32)} c5={floor(coarse/32)}
.param f0={fine-2*floor(fine/2)} f1={floor(fine/2)-2*floor(fine/4)} f2={floor(fine/4)-2*floor(fine/8)}
.param f3={floor(fine/8)-2*floor(fine/16)} f4={floor(fine/16)-2*floor(fine/32)} f5={floor(fine/32)-2*floor(fine/64)}
.param f6={floor(fine/64)-2*floor(fine/128)} f7={floor(fine/128)}

* fixed codes, and the divider's release data half a cycle before its edge
vdata_c0 cd0 0 {vdd*c0}
vdata_c1 cd1 0 {vdd*c1}
vdata_c2 cd2 0 {vdd*c2}
vdata_c3 cd3 0 {vdd*c3}
vdata_c4 cd4 0 {vdd*c4}
vdata_c5 cd5 0 {vdd*c5}
vdata_f0 fd0 0 {vdd*f0}
vdata_f1 fd1 0 {vdd*f1}
vdata_f2 fd2 0 {vdd*f2}
vdata_f3 fd3 0 {vdd*f3}
vdata_f4 fd4 0 {vdd*f4}
vdata_f5 fd5 0 {vdd*f5}
vdata_f6 fd6 0 {vdd*f6}
vdata_f7 fd7 0 {vdd*f7}
vdata_p0 pd0 0 {vdd*(units>0)}
vdata_p1 pd1 0 {vdd*(units>1)}
vdata_p2 pd2 0 {vdd*(units>2)}
vdata_p3 pd3 0 {vdd*(units>3)}
vdata_p4 pd4 0 {vdd*(units>4)}
vdata_p5 pd5 0 {vdd*(units>5)}
vdata_p6 pd6 0 {vdd*(units>6)}
vdata_p7 pd7 0 {vdd*(units>7)}
vrelease rd_source 0 pwl(0 0 {release} 0 {release_end} {vdd})
rrelease rd_source rd 1k
rearly early 0 100k

.save v(ref_clk) v(div_out) v(xpll.div_rst_n) v(xpll.outp) v(xpll.outn) v(xpll.xdiv.q5)
.tran {step} {stop} 0 {step}
.end
