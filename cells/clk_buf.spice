.subckt clk_buf inp inn en out vdd vss

* enable
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static

* ac coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 21 fF, about 4 times the gate load
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; matches the p side

* trip replicas
* the gates are biased from replicas of the input inverter instead of from their own outputs,
* because a self-bias resistor around a cross-coupled first stage made a relaxation oscillator
* that free-ran near 630 MHz with a still tank
xnrp tripp tripp rsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; ratio of the input stage, so it sits at its trip
xtrp tripp ctl rsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; duty trim, -9 to -54 mV on tripp per 100 mV of ctl at tt
xprp tripp tripp vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; ratio of the input stage, so it sits at its trip
xnrn tripn tripn rsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches the p side
xtrn tripn tripn rsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches xtrp at ctl = tripn
xprn tripn tripn vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; matches the p side
xsrep rsrc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 11 mV drop at the replicas' 29 uA (tt)

* gate bias
xsbn1 tripp run bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; no dc current, minimum
xsbp1 tripp runb bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; passes bp where the nfet cannot
xsbn2 tripn en bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches the p side
xsbp2 tripn enb bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches the p side
xrp bp gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 50 kohm, 1.2 ns with the coupling cap
xrn bn gn vss sky130_fd_pr__res_high_po w=0.35 l=50 ; matches the p side

* squelch and hold
xhp bp runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; grounds the gate bias while squelched
xsq a1p run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds a1p high while gp swings about 0 V
xsqn a1n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; loads a1n like xsq, always off
xhn gn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static

* input inverters
xn1p a1p gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input cap against gain
xp1p a1p gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; trip near mid-rail
xn1n a1n gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the p side
xp1n a1n gn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; matches the p side

* second stage
xn2p a2p a1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 times the input stage, drives stage three at 3.4
xp2p a2p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; 1.5 times the input stage, drives stage three at 3.4
xn2n a2n a1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weaker than the p side, so a2n rests high with a still tank, 64 uA in all at tt
xp2n a2n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; matches the p side

* third stage and its dummy
xn3p a3p a2p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives the output driver at 3.1
xp3p a3p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; drives the output driver at 3.1
xn3n a3n a2n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; dummy load for a2n
xp3n a3n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; dummy load for a2n

* output driver
xn4 out a3p vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; 200 fF edge, 49 ps fall at tt
xp4 out a3p vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 ; rise matched to fall, 50 ps at tt

* activity detector on the n side
* each rising edge of a3n discharges idle for three inverter delays, so idle stays low only
* while the tank drives the n side, and otherwise the squelch holds out low and presets the trim
xnd1 dl1 a3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, sets the pulse
xpd1 dl1 a3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, sets the pulse
xnd2 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, sets the pulse
xpd2 dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, sets the pulse
xnd3 dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, sets the pulse
xpd3 dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, sets the pulse
xne1 idle a3n ds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges idle within one pulse
xne2 dsr ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges idle within one pulse
xne3 ds dl3 dsr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges idle within one pulse
xpe idle en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; squelches as soon as en falls
xpu idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1.2 uA at tt, far below one discharge pulse
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; sets how long idle takes to rise after the last edge
xni run idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xpi run idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static
xnr2 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xpr2 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static

* ready after the enable
* the squelch is kept for a delay after en rises, because the trim preset needs the replicas on
* and a tank that already runs would otherwise release it at once
xrrd en rdc vss sky130_fd_pr__res_high_po w=0.35 l=200 ; first edge 60 ns after en at tt
xcrd rdc vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; with the resistor above
xnrd rdb rdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xprd rdb rdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static
xnrd2 ready rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xprd2 ready rdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static

* trim preset while squelched, on the integrator itself to skip the zero resistor
xtn zero runb tripn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the 1 pF within the ready delay
xtp zero run tripn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the 1 pF within the ready delay

* duty loop filter and reference
xrf out lpf vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 2.5 ns with the cap below
xcf lpf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; ripple near 60 mV
xst reft runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal drops, ref 0.896 V at tt
xrt reft ref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider
xrb ref refb vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider
xsf refb run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal drops, ref 0.896 V at tt

* duty loop amplifier
* lpf drives the diode side, because a higher ctl lowers tripp and with it the duty cycle
xsb nbt runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drop at 5.5 uA
xrbias nbt nb vss sky130_fd_pr__res_high_po w=0.35 l=200 ; about 5.5 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; slews the integrator at 5 mV/ns
xnr mir lpf tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xnf ctl ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xpr mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xpf ctl mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xrz ctl zero vss sky130_fd_pr__res_high_po w=0.35 l=10 ; zero near 15 MHz, damps the loop at ss_hot
xci zero vss sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7 ; integrator, about 1 pF

.ends clk_buf
