.subckt clk_buf inp inn en out vdd vss

* ac coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 21 fF, about 4 times the gate load
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; matches the p side

* self-bias
xrp a1p gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 50 kohm
xrn a1n gn vss sky130_fd_pr__res_high_po w=0.35 l=50 ; matches the p side

* duty trim into the p side
xrc ctl gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; against the self-bias, divides ctl by about 10

* input inverters
xn1p a1p gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input cap against gain
xp1p a1p gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; trip near mid-rail
xn1n a1n gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the p side
xp1n a1n gn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; matches the p side

* cross-coupled pair
xnxp a1n a1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weaker than the input stage
xpxp a1n a1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; same ratio as the input stage
xnxn a1p a1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weaker than the input stage
xpxn a1p a1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; same ratio as the input stage

* second stage, both sides
xn2p a2p a1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; taper
xp2p a2p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; taper
xn2n a2n a1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches the p side
xp2n a2n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; matches the p side

* third stage and its dummy
xn3p a3p a2p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; taper
xp3p a3p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; taper
xn3n a3n a2n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; dummy load for a2n
xp3n a3n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; dummy load for a2n

* output driver
xn4 out a3p vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; 200 fF edge
xp4 out a3p vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 ; rise matched to fall

* duty loop filter and reference
xrf out lpf vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 2.5 ns with the cap below
xcf lpf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; ripple near 60 mV
xrt vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider
xrb ref vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; mid-rail divider

* duty loop amplifier
xrbias vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=200 ; about 5.5 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; slews the integrator at 5 mV/ns
xnr mir ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xnf ctl lpf tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset near 1.2 mV
xpr mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xpf ctl mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; rests near the input trip
xrz ctl zero vss sky130_fd_pr__res_high_po w=0.35 l=10 ; zero near 15 MHz, damps the loop at ss_hot
xci zero vss sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7 ; integrator, about 1 pF

.ends clk_buf
