.subckt dco_fine_bank outp outn f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 vcm vdd vss

* integral bank coupling
xcsa outp ga sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ gates at vcm: mean lsb 76.3 khz in band 32 at tt (dco bench, commit adf5306; 61.7 khz with 10.7 kohm gate resistors and vcm held)
xcsb outn gb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ gates at vcm: mean lsb 76.3 khz in band 32 at tt (dco bench, commit adf5306; 61.7 khz with 10.7 kohm gate resistors and vcm held)
xrga ga vcm vss sky130_fd_pr__res_high_po w=0.69 l=4 $ 2.4 kohm: the tank holds 0.95 of a bit-5 step in the loop check's window at ff_cold, 0.88 with 10.7 kohm (dco_carry_tb.sp)
xrgb gb vcm vss sky130_fd_pr__res_high_po w=0.69 l=4 $ as xrga
cw_ga ga vss 10f $ gate line along 255 units, about 100 um of met1
cw_gb gb vss 10f $ gate line along 255 units, about 100 um of met1

* integral varactors
xmva0 sd0 ga sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ unit varactor
xmvb0 sd0 gb sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ unit varactor
xminvp0 sd0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xminvn0 sd0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmva1 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units, one width bin keeps the weights binary
xmvb1 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units, one width bin keeps the weights binary
xminvp1 sd1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xminvn1 sd1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmva2 sd2 ga sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units, one width bin keeps the weights binary
xmvb2 sd2 gb sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units, one width bin keeps the weights binary
xminvp2 sd2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xminvn2 sd2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmva3 sd3 ga sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units, one width bin keeps the weights binary
xmvb3 sd3 gb sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units, one width bin keeps the weights binary
xminvp3 sd3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xminvn3 sd3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmva4 sd4 ga sd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 16 units, one width bin keeps the weights binary
xmvb4 sd4 gb sd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 16 units, one width bin keeps the weights binary
xminvp4 sd4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xminvn4 sd4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmva5 sd5 ga sd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 32 units, one width bin keeps the weights binary
xmvb5 sd5 gb sd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 32 units, one width bin keeps the weights binary
xminvp5 sd5 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sd line driver
xminvn5 sd5 f5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sd line driver

xmva6 sd6 ga sd6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64 $ 64 units, one width bin keeps the weights binary
xmvb6 sd6 gb sd6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64 $ 64 units, one width bin keeps the weights binary
xminvp6 sd6 f6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sd line driver
xminvn6 sd6 f6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sd line driver

xmva7 sd7 ga sd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128 $ 128 units, one width bin keeps the weights binary
xmvb7 sd7 gb sd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128 $ 128 units, one width bin keeps the weights binary
xminvp7 sd7 f7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sd line driver
xminvn7 sd7 f7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sd line driver

* proportional bank divider
xcpa outp pa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ series arm of the unit's divider, kept from the eighth-lsb unit
xcpb outn pb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as xcpa
xcqa pa vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ unit 1.7 x the 3.25 um shunt's, for the tracking bandwidth: 10.76, 16.08 and 19.63 khz at 3.25, 2.7 and 2.45 um (dco_prop_tb.sp runs 0 and 8 units, tt, band 27, schematic core), 2.55 interpolated
xcqb pb vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ as xcqa
xrpa pa vcm vss sky130_fd_pr__res_high_po w=0.35 l=10 $ gate bias
xrpb pb vcm vss sky130_fd_pr__res_high_po w=0.35 l=10 $ gate bias
cw_pa pa vss 3f $ gate line along 8 units
cw_pb pb vss 3f $ gate line along 8 units

* proportional units
xmpa0 sp0 pa sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb0 sp0 pb sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp0 sp0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn0 sp0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa1 sp1 pa sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb1 sp1 pb sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp1 sp1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn1 sp1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa2 sp2 pa sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb2 sp2 pb sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp2 sp2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn2 sp2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa3 sp3 pa sp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb3 sp3 pb sp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp3 sp3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn3 sp3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa4 sp4 pa sp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb4 sp4 pb sp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp4 sp4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn4 sp4 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa5 sp5 pa sp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb5 sp5 pb sp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp5 sp5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn5 sp5 p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa6 sp6 pa sp6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb6 sp6 pb sp6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp6 sp6 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn6 sp6 p6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

xmpa7 sp7 pa sp7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpb7 sp7 pb sp7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
xmpinvp7 sp7 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sd line driver
xmpinvn7 sp7 p7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sd line driver

.ends dco_fine_bank
