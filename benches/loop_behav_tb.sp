Behavioural closed loop of pll_ctrl in d_cosim around an ideal DCO, divider and detector

.include header.spice
.options method=trap reltol=1e-4

.param tref=10n fnom=3.2e9 kfine=78e3 kprop=10e3
.param fine_start=128 ferr=300e3
.param fzero={fnom + kfine*fine_start + kprop + ferr}
.param tedge=20p tfirst=1n
* in ps; a braced product after a division in a B-source loses its parentheses
.param tref_ps={1e12*tref} tgrid_ps={1e12*(tfirst + 0.5*tedge)}

* pll_ctrl with its warm-start register master; compiled into the run folder by the control block
.model loop_ctrl_cosim d_cosim simulation="ivlng" delay=100p
+ sim_args=["loop_ctrl" "+coarse=32" "+fine=128" "+alpha_acq=2" "+beta_acq=16"
+ "+alpha_trk=5" "+beta_trk=4" "+window=4" "+threshold=6"]

* bridges between the analog deck and loop_ctrl
.include benches/ctrl_bridge.spice

* digital models of the bench
.model bench_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model bench_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
.model bench_dff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
.model bench_inv d_inverter rise_delay=10p fall_delay=10p

* supply, reference and reset
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {0.5*tref - tedge} {tref})
rref ref_source ref 50
cref ref 0 5f
vreset reset_source 0 pwl(0 0 15n 0 {15n + tedge} {vdd})
rreset reset_source rst_n 50
creset rst_n 0 2f

* logic
xcontrol ref rst_n early d8 div_out c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7
+ div_rst_n locked cal_fail state0 state1 state2 ctrl_bridge rline=1k

* line loads
cload_locked locked 0 2f
cload_cal_fail cal_fail 0 2f
cload_state0 state0 0 2f
cload_state1 state1 0 2f
cload_state2 state2 0 2f
cline_c0 c0 0 2f
cline_c1 c1 0 2f
cline_c2 c2 0 2f
cline_c3 c3 0 2f
cline_c4 c4 0 2f
cline_c5 c5 0 2f
cline_f0 f0 0 2f
cline_f1 f1 0 2f
cline_f2 f2 0 2f
cline_f3 f3 0 2f
cline_f4 f4 0 2f
cline_f5 f5 0 2f
cline_f6 f6 0 2f
cline_f7 f7 0 2f
cline_p0 p0 0 2f
cline_p1 p1 0 2f
cline_p2 p2 0 2f
cline_p3 p3 0 2f
cline_p4 p4 0 2f
cline_p5 p5 0 2f
cline_p6 p6 0 2f
cline_p7 p7 0 2f
cline_div_rst_n div_rst_n 0 2f

* code register beside the banks
abank_in [c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n]
+ [c0_in c1_in c2_in c3_in c4_in c5_in f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in p0_in p1_in p2_in p3_in p4_in p5_in p6_in p7_in dr_in] bench_adc
abank_c0 c0_in ref_d null null bc0_q null bench_dff
abank_c1 c1_in ref_d null null bc1_q null bench_dff
abank_c2 c2_in ref_d null null bc2_q null bench_dff
abank_c3 c3_in ref_d null null bc3_q null bench_dff
abank_c4 c4_in ref_d null null bc4_q null bench_dff
abank_c5 c5_in ref_d null null bc5_q null bench_dff
abank_f0 f0_in ref_d null null bf0_q null bench_dff
abank_f1 f1_in ref_d null null bf1_q null bench_dff
abank_f2 f2_in ref_d null null bf2_q null bench_dff
abank_f3 f3_in ref_d null null bf3_q null bench_dff
abank_f4 f4_in ref_d null null bf4_q null bench_dff
abank_f5 f5_in ref_d null null bf5_q null bench_dff
abank_f6 f6_in ref_d null null bf6_q null bench_dff
abank_f7 f7_in ref_d null null bf7_q null bench_dff
abank_p0 p0_in ref_d null null bp0_q null bench_dff
abank_p1 p1_in ref_d null null bp1_q null bench_dff
abank_p2 p2_in ref_d null null bp2_q null bench_dff
abank_p3 p3_in ref_d null null bp3_q null bench_dff
abank_p4 p4_in ref_d null null bp4_q null bench_dff
abank_p5 p5_in ref_d null null bp5_q null bench_dff
abank_p6 p6_in ref_d null null bp6_q null bench_dff
abank_p7 p7_in ref_d null null bp7_q null bench_dff
abank_dr dr_in ref_d null null bdr_q null bench_dff
abank_out [bc0_q bc1_q bc2_q bc3_q bc4_q bc5_q bf0_q bf1_q bf2_q bf3_q bf4_q bf5_q bf6_q bf7_q bp0_q bp1_q bp2_q bp3_q bp4_q bp5_q bp6_q bp7_q bdr_q]
+ [bc0_v bc1_v bc2_v bc3_v bc4_v bc5_v bf0_v bf1_v bf2_v bf3_v bf4_v bf5_v bf6_v bf7_v bp0_v bp1_v bp2_v bp3_v bp4_v bp5_v bp6_v bp7_v bdr_v] bench_dac
rbank_c0 bc0_v bc0 1k
cbank_c0 bc0 0 5f
rbank_c1 bc1_v bc1 1k
cbank_c1 bc1 0 5f
rbank_c2 bc2_v bc2 1k
cbank_c2 bc2 0 5f
rbank_c3 bc3_v bc3 1k
cbank_c3 bc3 0 5f
rbank_c4 bc4_v bc4 1k
cbank_c4 bc4 0 5f
rbank_c5 bc5_v bc5 1k
cbank_c5 bc5 0 5f
rbank_f0 bf0_v bf0 1k
cbank_f0 bf0 0 5f
rbank_f1 bf1_v bf1 1k
cbank_f1 bf1 0 5f
rbank_f2 bf2_v bf2 1k
cbank_f2 bf2 0 5f
rbank_f3 bf3_v bf3 1k
cbank_f3 bf3 0 5f
rbank_f4 bf4_v bf4 1k
cbank_f4 bf4 0 5f
rbank_f5 bf5_v bf5 1k
cbank_f5 bf5 0 5f
rbank_f6 bf6_v bf6 1k
cbank_f6 bf6 0 5f
rbank_f7 bf7_v bf7 1k
cbank_f7 bf7 0 5f
rbank_p0 bp0_v bp0 1k
cbank_p0 bp0 0 5f
rbank_p1 bp1_v bp1 1k
cbank_p1 bp1 0 5f
rbank_p2 bp2_v bp2 1k
cbank_p2 bp2 0 5f
rbank_p3 bp3_v bp3 1k
cbank_p3 bp3 0 5f
rbank_p4 bp4_v bp4 1k
cbank_p4 bp4 0 5f
rbank_p5 bp5_v bp5 1k
cbank_p5 bp5 0 5f
rbank_p6 bp6_v bp6 1k
cbank_p6 bp6 0 5f
rbank_p7 bp7_v bp7 1k
cbank_p7 bp7 0 5f
rbank_dr bdr_v bdr 1k
cbank_dr bdr 0 5f

* ideal DCO and divider
* The divider runs while the banked div_rst_n is high, and its first edge comes a full divided
* period after the release. reset_ps counts the ps spent in reset and drift_ps the ps that the
* DCO gains on the reference once released, so terr, the edge error of the divided clock in ps
* (positive when early), is their difference on the reference grid.
bfine fine_code 0 v=(v(bf0) + 2*v(bf1) + 4*v(bf2) + 8*v(bf3) + 16*v(bf4) + 32*v(bf5)
+ + 64*v(bf6) + 128*v(bf7))/{vdd}
bprop prop_units 0 v=(v(bp0) + v(bp1) + v(bp2) + v(bp3) + v(bp4) + v(bp5) + v(bp6) + v(bp7))/{vdd}
bcoarse coarse_code 0 v=(v(bc0) + 2*v(bc1) + 4*v(bc2) + 8*v(bc3) + 16*v(bc4) + 32*v(bc5))/{vdd}
brun divider_run 0 v=min(max(v(bdr)/{vdd}, 0), 1)
breset 0 reset_ps i=1e12*(1 - v(divider_run))
creset_ps reset_ps 0 1 ic=0
bdco 0 drift_ps i=1e12*v(divider_run)*({fzero} - {kfine}*v(fine_code) - {kprop}*v(prop_units) - {fnom})/{fnom}
cdrift drift_ps 0 1 ic=0
bgrid grid_error 0 v=v(drift_ps) - v(reset_ps) + {tgrid_ps}
bterr terr 0 v=v(grid_error) - {tref_ps}*floor(v(grid_error)/{tref_ps} + 0.5)
* divided periods since the release
bcycles div_cycles 0 v=(1e12*time - v(reset_ps) + v(drift_ps))/{tref_ps}

* divided clocks for the logic's d8 and div_out ports
bdiv32 div_out 0 v=(v(div_cycles) >= 1 && v(div_cycles) - floor(v(div_cycles)) < 0.5) ? {vdd} : 0
bdiv8 d8 0 v=(v(div_cycles) >= 0.25 && 4*v(div_cycles) - floor(4*v(div_cycles)) < 0.5) ? {vdd} : 0

* detector and capture flop
* The detector samples the level that the divided clock has at the ideal reference edge, which is
* set by the sign of the edge error once the first divided edge is due. Sampling div_out itself
* would let the time step decide between two edges a few ps apart.
blead lead 0 v=(v(terr) > 0 && v(div_cycles) > 0.5) ? {vdd} : 0
bsize terr_size 0 v=abs(v(terr))
adetector_in [ref lead] [ref_d lead_d] bench_adc
adetector lead_d ref_d null null bbpd_q null bench_dff
areference_inv ref_d ref_n bench_inv
acapture bbpd_q ref_n null null early_q null bench_dff
acapture_out [early_q] [early_v] bench_dac
rcapture early_v early 1k
ccapture early 0 2f

.control
shell iverilog -g2012 -o loop_ctrl benches/loop_ctrl.sv rtl/pll_ctrl.sv
tran 10p 3.201u 0 50p uic

* the last 32 reference cycles end on a rising edge
let tend = 3.201e-6
let twindow = tend - 32*10e-9
meas tran t_acquire when v(state0)=0.9 rise=1
meas tran t_release when v(bdr)=0.9 rise=1
meas tran t_lock when v(locked)=0.9 rise=1
meas tran t_settle when v(terr_size)=10 cross=last
meas tran terr_acquire find v(terr) at=t_acquire
meas tran locked_min min v(locked) from=t_lock to=tend
meas tran coarse_low min v(coarse_code) from=t_acquire to=tend
meas tran coarse_high max v(coarse_code) from=t_acquire to=tend
meas tran early_time integ v(early) from=twindow to=tend
meas tran edge_pp pp v(terr) from=twindow to=tend
meas tran supply find v(vdd) at=tend

let acquire_terr_ps = terr_acquire
let release_ps = (t_release - t_acquire)*1e12
let settle_ns = (t_settle - t_acquire)*1e9
let lock_ns = (t_lock - t_acquire)*1e9
let tracking_cycles = floor((tend - t_lock)/10e-9)
let early_count = floor(early_time/(supply*10e-9) + 0.5)
let late_count = 32 - early_count
let edge_pp_ps = edge_pp
let held = (locked_min gt 0.9) and (tracking_cycles ge 64) and (coarse_high - coarse_low lt 0.5)
let released = abs(release_ps) lt 200
let behav_locked = held and released and (early_count ge 8) and (late_count ge 8) and (edge_pp_ps lt 40)
echo acquire_terr_ps = $&acquire_terr_ps
echo release_ps = $&release_ps
echo settle_ns = $&settle_ns
echo lock_ns = $&lock_ns
echo tracking_cycles = $&tracking_cycles
echo early_count = $&early_count
echo late_count = $&late_count
echo edge_pp_ps = $&edge_pp_ps
echo behav_locked = $&behav_locked
write loop_behav.raw v(terr) v(fine_code) v(prop_units) v(coarse_code) v(early) v(locked) v(state0) v(state1) v(state2) v(ref) v(bdr) v(div_out)
.endc
.end
