.subckt dco_bias nbias vcm en vdd vss
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmsupply rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drop under 10 mV
xrref rtop nbias vss sky130_fd_pr__res_high_po w=1.41 l=18 $ sets 0.2 mA
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror reference, l as the tail
xmclamp nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds nbias low when disabled
xrvcmt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=100 $ placeholder vcm divider
xrvcmb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ placeholder vcm divider
.ends dco_bias
