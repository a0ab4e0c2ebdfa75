pll check run on transistors
.include header.spice
.include cells.spice
.include cells/dco.spice
.include cells/div32.spice
.include cells/code_reg.spice
.include cells/pll_analog.spice
.include benches/loop_supplies.spice

* The reference's phase moves by v(shift), which the control block sets during the hold, so
* the divided edge meets the first acting reference edge where the check wants it. The values
* hold the reference's B-source and the control block's times written out, because numparam's
* substitution moves a time such as 1.95 ns by a few ulps, and the check run's tank follows.
* The run goes on beside the settling run, whose balance point sets its target: at its pause it
* waits for check_target.script, which benches/loop.py writes once the settling run is read, or
* for the bench process bench_pid to end, when the source of the missing script fails the run.
vshift shift 0 0
.include loop_check_values.spice

.include benches/loop_pll.spice
.include benches/loop_logic.spice

.control
save v(ref_clk) v(div_out) v(xpll.bb_q) v(early) v(locked) v(clk_out) v(state0) v(state1)
+ v(state2) v(xpll.outp) v(xpll.outn) v(xpll.div_rst_n) v(xpll.f0) v(xpll.f1) v(xpll.f2)
+ v(xpll.f3) v(xpll.f4) v(xpll.f5) v(xpll.f6) v(xpll.f7) v(xpll.p0) v(xpll.p1) v(xpll.p2)
+ v(xpll.p3) v(xpll.p4) v(xpll.p5) v(xpll.p6) v(xpll.p7) i(vi_dco) i(vi_div) i(vi_clk)
+ i(vi_ref) i(vi_reg)
stop when time > $&pause
tran $&step $&stop_time 0 $&step
write check_held.raw v(ref_clk) v(div_out) v(xpll.bb_q) v(early) v(locked) v(clk_out) v(state0)
+ v(state1) v(state2) v(xpll.outp) v(xpll.outn) v(xpll.div_rst_n) v(xpll.f0) v(xpll.f1) v(xpll.f2)
+ v(xpll.f3) v(xpll.f4) v(xpll.f5) v(xpll.f6) v(xpll.f7) v(xpll.p0) v(xpll.p1) v(xpll.p2)
+ v(xpll.p3) v(xpll.p4) v(xpll.p5) v(xpll.p6) v(xpll.p7) i(vi_dco) i(vi_div) i(vi_clk)
+ i(vi_ref) i(vi_reg)
* the target comes from the settling run, which runs beside this one; wait for it here
shell sh benches/loop_check_wait.sh $bench_pid
source check_target.script
meas tran held_first when v(div_out)=$&threshold rise=1 td=$&first_from
meas tran held_second when v(div_out)=$&threshold rise=1 td=$&second_from
meas tran held_reference when v(ref_clk)=$&threshold rise=1 td=$&reference_from
let held_period = held_second - held_first
let shift = held_second + 2*held_period - (held_reference + 2*period) - target
echo "check_shift = $&shift"
alter vshift dc = $&shift
delete all
resume
write check.raw v(ref_clk) v(div_out) v(xpll.bb_q) v(early) v(locked) v(clk_out) v(state0)
+ v(state1) v(state2) v(xpll.outp) v(xpll.outn) v(xpll.div_rst_n) v(xpll.f0) v(xpll.f1) v(xpll.f2)
+ v(xpll.f3) v(xpll.f4) v(xpll.f5) v(xpll.f6) v(xpll.f7) v(xpll.p0) v(xpll.p1) v(xpll.p2)
+ v(xpll.p3) v(xpll.p4) v(xpll.p5) v(xpll.p6) v(xpll.p7) i(vi_dco) i(vi_div) i(vi_clk)
+ i(vi_ref) i(vi_reg)
.endc
.end
