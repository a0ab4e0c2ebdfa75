* dco_core, extracted by Magic
.subckt dco_core outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss
X1 cb0 sb0 vss sky130_fd_pr__res_high_po_0p35 l=10
X2 outp sa0 sky130_fd_pr__cap_mim_m3_1 l=3.41 w=3.41
XM0 outn outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7029 as=0.7222 pd=4.59 ps=4.73 w=4.26 l=0.15 mult=128 m=128
XM1 vss nbias tail vss sky130_fd_pr__nfet_01v8 ad=1.421 as=1.421 pd=8.97 ps=8.97 w=8.44 l=0.5 mult=86 m=86
XM2 sa0 c0 sb0 vss sky130_fd_pr__nfet_01v8 ad=0.3765 as=0.3765 pd=2.78 ps=2.78 w=1.765 l=0.15 mult=3 m=3
XM3 cb0 c0 vcm vdd sky130_fd_pr__pfet_01v8 ad=0.2604 as=0.2604 pd=2.3 ps=2.3 w=0.84 l=0.15 mult=1 m=1
Cw0 outp vss 1.2e-15
Cw1 sa0 c0 5.3e-17
.ends

.subckt dco_fine_bank outp outn f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 vcm vdd vss
xcsa outp ga sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ coupling
xrga ga vcm vss sky130_fd_pr__res_high_po w=0.35 l=10
xmva0 sd0 ga sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 mult=1 m=1
xminvp0 sd0 f0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_fine_bank

.subckt dco_bias nbias vcm en vdd vss
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrvcmt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends dco_bias
