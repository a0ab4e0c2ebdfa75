.subckt clk_buf inp inn en out vdd vss

* enable
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, static

* ac coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; about 60 fF, five times the input stage's gate
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; matches the p side

* trip replicas
* each replica is a copy of the input stage at the duty trim's preset, where the gates of xtrp and
* xtpp sit on their drains, so both replicas rest within 13 mV of the input stage's trip point.
* Half-size replicas of 0.5 um nfets sat up to 38 mV above it, and an nfet trim alone could raise
* tripp by only 18 to 40 mV, which mismatch used up at tt.
xhdr vrep enb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; small drop at both replicas' current
xnrp tripp tripp rsrc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; with xtrp, as xn1p
xtrp tripp ctl rsrc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; duty trim, with xtpp
xprp tripp tripp vrep vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; with xtpp, as xp1p
xtpp tripp ctl vrep vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; duty trim, with xtrp 0.2 to 0.3 V either way
xnrn tripn tripn rsrc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches the p side
xtrn tripn tripn rsrc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xtrp at the preset
xprn tripn tripn vrep vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; matches the p side
xtpn tripn tripn vrep vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches xtpp at the preset
xsrep rsrc en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; small drop at both replicas' current
xhp tripp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; grounds the bias while en is low
xhn tripn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; grounds the bias while en is low

* detector offset
* the n side is biased a few percent below the trip point, so with a still tank its chain rests
* at the rails. A ratio offset was too small at ss and -40 C, where the trip point lies in weak
* inversion, and 10 % gave no edges there at 0.5 V a side.
xro1 tripn boff vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.75 ; about 64 kohm, 5 % of the divider
xro2 boff vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=157 ; 1.16 Mohm, 0.7 uA at tt
xcbn boff vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, keeps the tank off the divider
xrn boff gn vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 50 kohm, 3.6 ns with the coupling cap

* p-side gate bias
* while squelched the p side takes the offset bias too, so it rests without crowbar current and
* its gate stays near mid-rail with a running tank
xsbn1 tripp run bp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; no dc current, small
xsbp1 tripp runb bp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; passes bp where the nfet cannot
xson bp runb boff vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; offset bias while squelched
xsop bp run boff vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; offset bias while squelched
xcbp bp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, keeps the tank off the bias node
xrp bp gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; matches the n side

* input inverters
* pfet three times the nfet, because at ss and -40 C the pfet is the weaker device at full swing
xn1p a1p gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full swing into stage two at ss, -40 C, 3.5 GHz
xp1p a1p gp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; full swing into stage two at ss, -40 C, 3.5 GHz
xn1n a1n gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side
xp1n a1n gn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches the p side

* second stage
xn2p a2p a1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of one, the input stage slews only this
xp2p a2p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fan-out of one, the input stage slews only this
xn2n a2n a1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads a1n like a1p
xp2n a2n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; loads a1n like a1p

* third stage
xn3p a3p a2p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fan-out of three
xp3p a3p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; fan-out of three
xn3n a3n a2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the detector and xca3n
xp3n a3n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the detector and xca3n
xca3n a3n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; slows a3n, or its edges overshoot the rails by 0.2 V in the detector

* fourth stage, a nand that holds out low while squelched
xn4p a4p a3p n4p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two in series act as 6 um
xn4r n4p run vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two in series act as 6 um
xp4p a4p a3p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; drives the output driver at 2.7
xp4r a4p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, nothing opposes it while squelched

* output driver
xn5 out a4p vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 200 fF edge
xp5 out a4p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; rise matched to fall at ss, -40 C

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
xtn zero runb tripp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the 1 pF within the ready delay
xtp zero run tripp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the 1 pF within the ready delay

* duty loop filter and reference
xrf out lpf vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 2.5 ns with the cap below
xcf lpf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; ripple near 60 mV
xst reft runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal drops, ref 0.896 V at tt
xrt reft ref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider
xrb ref refb vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider
xsf refb run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal drops, ref 0.896 V at tt

* duty loop amplifier
* lpf drives the output side, because out follows the inverse of gp and a higher ctl lowers
* tripp, so it raises the duty cycle
xsb nbt runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drop at 5.5 uA
xrbias nbt nb vss sky130_fd_pr__res_high_po w=0.35 l=200 ; about 5.5 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; slews the integrator at 5 mV/ns
xnr mir ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xnf ctl lpf tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xpr mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xpf ctl mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xrz ctl zero vss sky130_fd_pr__res_high_po w=0.35 l=10 ; zero near 15 MHz, damps the loop at ss_hot
xci zero vss sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7 ; integrator, about 1 pF

.ends clk_buf
