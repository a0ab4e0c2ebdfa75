.subckt dco_core outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss
* pair, tail and fixed plate sizes
.param wn=272 wp=545 wtail=726 ltail=2 wfix=3.0

* cross-coupled pair
* the nfets sit in a p-well of their own in deep n-well with the bulk on the tail, because with
* the bulk on vss the gate to bulk reached 1.965 V at ff_cold
xmn1 outp outn tail tail sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ map point 1.5 nH, gm/id 15.25 n / 10.9 p, tt
xmn2 outn outp tail tail sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ map point 1.5 nH, gm/id 15.25 n / 10.9 p, tt
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ map point 1.5 nH, gm/id 15.25 n / 10.9 p, tt
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ map point 1.5 nH, gm/id 15.25 n / 10.9 p, tt

* tail and enable
xmtaila tail nbias tsrc vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)} $ half of 1452/2, 40x the bias diode, long for its flicker
xmtailb tail nbias tsrc vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)} $ other half
xrdeg0 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ 8 in parallel, 44 ohm, divides the tail's noise by 1 + gm rs
xrdeg1 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg2 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg3 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg4 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg5 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg6 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xrdeg7 tsrc vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdeg0
xmclamp nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* fixed tank capacitance
xcfixa outp outn sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix} $ sets the top band
xcfixb outn outp sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix} $ sets the top band

* coarse bank
xcp0 outp sa0 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 1x unit area
xcn0 outn sb0 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 1x unit area
xmsw0 sa0 c0 sb0 vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ switch q about 30
xra0 sa0 cb0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xrb0 sb0 cb0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xminvp0 cb0 c0 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

xcp1 outp sa1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 2x unit, 1.5 % under binary area for the drawn bank's weights
xcn1 outn sb1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 2x unit, 1.5 % under binary area for the drawn bank's weights
xmsw1 sa1 c1 sb1 vss sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78 $ switch q about 30
xra1 sa1 cb1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xrb1 sb1 cb1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xminvp1 cb1 c1 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

xcp2 outp sa2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 4x unit, 2 % under binary area for the drawn bank's weights
xcn2 outn sb2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 4x unit, 2 % under binary area for the drawn bank's weights
xmsw2 sa2 c2 sb2 vss sky130_fd_pr__nfet_01v8 w=21.2 l=0.15 ad=6.148 as=6.148 pd=42.98 ps=42.98 $ switch q about 30
xra2 sa2 cb2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xrb2 sb2 cb2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xminvp2 cb2 c2 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

xcp3 outp sa3 sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 8x unit, 3.3 % under binary area for the drawn bank's weights
xcn3 outn sb3 sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 8x unit, 3.3 % under binary area for the drawn bank's weights
xmsw3 sa3 c3 sb3 vss sky130_fd_pr__nfet_01v8 w=42.4 l=0.15 ad=12.3 as=12.3 pd=85.38 ps=85.38 $ switch q about 30
xra3 sa3 cb3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xrb3 sb3 cb3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ switch node bias
xminvp3 cb3 c3 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

xcp4 outp sa4 sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76 $ 16x unit, 5.1 % under binary area for the drawn bank's weights
xcn4 outn sb4 sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76 $ 16x unit, 5.1 % under binary area for the drawn bank's weights
xmsw4 sa4 c4 sb4 vss sky130_fd_pr__nfet_01v8 w=84.8 l=0.15 ad=24.59 as=24.59 pd=170.2 ps=170.2 $ switch q about 30
xra4 sa4 cb4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ shorter, bias settles within 12 ns
xrb4 sb4 cb4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ shorter, bias settles within 12 ns
xminvp4 cb4 c4 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

xcp5 outp sa5 sky130_fd_pr__cap_mim_m3_1 w=19.42 l=19.42 $ 32x unit, 6.2 % under binary area for the drawn bank's weights
xcn5 outn sb5 sky130_fd_pr__cap_mim_m3_1 w=19.42 l=19.42 $ 32x unit, 6.2 % under binary area for the drawn bank's weights
xmsw5 sa5 c5 sb5 vss sky130_fd_pr__nfet_01v8 w=169.6 l=0.15 ad=49.18 as=49.18 pd=339.8 ps=339.8 $ switch q about 30
xra5 sa5 cb5 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ shorter, bias settles within 12 ns
xrb5 sb5 cb5 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ shorter, bias settles within 12 ns
xminvp5 cb5 c5 vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off switch nodes at vcm, drives resistors only
xminvn5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives resistors only

.ends dco_core
