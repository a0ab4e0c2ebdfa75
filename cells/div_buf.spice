.subckt div_buf inp inn out vdd vss

* coupling and self-bias
Xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ large against the gate, small on the tank
Xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ large against the gate, small on the tank
Xrp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=20  $ feedback bias, corner well below the band
Xrn gn an vss sky130_fd_pr__res_high_po w=0.35 l=20  $ feedback bias, corner well below the band

* input inverters
Xmp1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tank load budget
Xmn1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tank load budget
Xmp1n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tank load budget
Xmn1n an gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tank load budget

* weak cross-coupled pair
Xmpxp an ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ aligns the crossings
Xmnxp an ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ aligns the crossings
Xmpxn ap an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ aligns the crossings
Xmnxn ap an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ aligns the crossings

* clock path from the inn side
Xmp3 b an vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ between the input inverter (2/1) and the output stage (6/3): no stage drives more than twice its own gate
Xmn3 b an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xmp3
Xmp5 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the first divider clock
Xmn5 out b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the first divider clock

* inp side dummy
Xmp3d bd ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies the taper load onto ap, drain open
Xmn3d bd ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copies the taper load onto ap, drain open

.ends div_buf
