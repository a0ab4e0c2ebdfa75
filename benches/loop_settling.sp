pll settling run, dco and divider as one behavioural phase accumulator
.include header.spice
.include cells.spice
.include cells/code_reg.spice

* The step opens up to 200 ps between edges, so a tight reltol is what keeps the divided edge
* at its place: with the default it moved by up to 10 ps with the step's phase, at 3e-5 by 0.4.
.options method=trap klu xtrtol=7 reltol=3e-5

* supplies
vsupply vsupply 0 {vdd}
vi_ref vsupply vdd_ref 0
vi_reg vsupply vdd_reg 0
vi_div vsupply vdd_div 0

* reference through 50 ohm with 100 ps edges, enable and reset
.include loop_settling_values.spice
.include benches/loop_reference_step.spice
rref ref_source ref_in 50
vreset reset_source 0 pwl(0 0 {reset} 0 {reset_end} {vdd})
rreset reset_source rst_n 1k

* reference, detector, capture flop and code register on transistors
xref ref_in ref_clk vdd_ref 0 ref_buf
xpd ref_clk div_out div_outb bb_q bb_qb vdd_ref 0 bbpd_saff
xcap ref_clk bb_q rst_n 0 0 vdd_ref vdd_ref early sky130_fd_sc_hd__dfrtn_1
xreg ref_clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n vdd_reg 0 code_reg

* bank lines loaded by the banks' own line inverters, tank nodes and vcm held at the tank's mean
vtank tank 0 {vdd*0.62}
xbank tank tank f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 tank vdd_reg 0 dco_fine_bank
xcoarse0 c0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoarse1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoarse2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoarse3 c3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoarse4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoarse5 c5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xreset_load div_rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* wire estimates as in pll_analog
cw_ref ref_clk 0 60f
cw_divout div_out 0 8f
cw_divoutb div_outb 0 8f
cw_early early 0 5f
cw_div_rst div_rst_n 0 10f
cw_c0 c0 0 6f
cw_c1 c1 0 6f
cw_c2 c2 0 6f
cw_c3 c3 0 6f
cw_c4 c4 0 6f
cw_c5 c5 0 6f
cw_f0 f0 0 6f
cw_f1 f1 0 6f
cw_f2 f2 0 6f
cw_f3 f3 0 6f
cw_f4 f4 0 6f
cw_f5 f5 0 6f
cw_f6 f6 0 6f
cw_f7 f7 0 6f
cw_p0 p0 0 6f
cw_p1 p1 0 6f
cw_p2 p2 0 6f
cw_p3 p3 0 6f
cw_p4 p4 0 6f
cw_p5 p5 0 6f
cw_p6 p6 0 6f
cw_p7 p7 0 6f

* tank frequency from the bank lines, fitted at this corner
bcode code 0 v=(v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6)
+ + 128*v(f7))/{vdd}
bunits units 0 v=(v(p0) + v(p1) + v(p2) + v(p3) + v(p4) + v(p5) + v(p6) + v(p7))/{vdd}
bfrequency tank_hz 0 v={fstart} - {fine_step}*(v(code) - {fine_start})
+ - {unit_step}*(v(units) - {units_start})

* Advance of the divided edge in ps, the integral of the relative frequency error. It stays
* small, so the phase keeps its precision over the whole run. Until the code register has
* taken the start codes on the first reference edge the tank runs at its start frequency.
badvance 0 advance i=time > {valid} ? 1e12*(v(tank_hz)/{target} - 1) : {start_rate}
cadvance advance 0 1
radvance advance 0 1e15
bphase phase 0 v=(time + 1e-12*v(advance))*{rate}

* Last divider stage: high in reset, then high until half a period before the first edge,
* then a square wave that rises at each whole cycle of the phase.
bsquare square 0 v=0.5*(1 + tanh(60*sin(6.283185307179586*v(phase))))
bwait wait 0 v=0.5*(1 - tanh(60*(v(phase) - {first} + 0.5)))
bdivided q5 0 v={vdd}*(1 - 0.5*(1 + tanh((v(div_rst_n) - {vdd/2})/0.05))
+ *(1 - max(v(square), v(wait))))
rq5 q5 q5_out 1.5k
xout q5_out div_out div_outb vdd_div 0 div_out
rd8 d8 0 1k

.include benches/loop_logic.spice

* The logic's bridges keep the operating point from converging, so the run starts with every
* node at zero but the advance.
.ic v(advance)={advance_start}
.save v(ref_clk) v(div_out) v(bb_q) v(early) v(locked) v(state0) v(state1) v(state2)
+ v(div_rst_n) v(advance) v(phase) v(tank_hz) v(code) v(units) v(step_select)
.tran 50p {stop} 0 200p uic
.end
