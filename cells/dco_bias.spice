.subckt dco_bias nbias vcm en vdd vss
* enable
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* reference loop
xrref ref vss vss sky130_fd_pr__res_high_po w=0.35 l=92 $ 92.7 kohm, sets 11.4 uA
xmref sense ref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 28 uA/sq, tail within 1.6 % from -40 to 125 c at tt
xmpref ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short l for headroom at 1.71 V
xmpsense sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpref
xmgain pgate sense gsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ loop gain
xrgain gsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ limits the loop current to 3x
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpref
xcmiller sense ref sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole, the loop oscillates without it

* start-up
xmstpu start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.4 uA
xmstsense start ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds start low once ref rises
xmstart pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick

* tail reference
xmpout diode pgate vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 11x xmpref
xmdiode diode diode dsa vss sky130_fd_pr__nfet_01v8 w=36.3 l=2 ad=10.53 as=10.53 pd=73.18 ps=73.18 $ l as the tail, tail 40x
xrdd0 dsa dsb vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ the tail's unit, 5 in series: 40x its 8 in parallel
xrdd1 dsb dsc vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrdd2 dsc dsd vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrdd3 dsd dse vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrdd4 dse vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0

* tail filter and its fast-charge switch
xrfilt diode nbias vss sky130_fd_pr__res_high_po w=0.35 l=2306 $ 2.3 Mohm, high_po because the xhigh_po model has no noise
xcfilta nbias vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ mim, an nfet gate leaks 0.12 nA at 125 c
xcfiltb nbias vss sky130_fd_pr__cap_mim_m3_2 w=56 l=56 $ stacked on xcfilta
xmfast diode fast nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the low end
* the pfet sits in an n-well of its own on the diode, so it carries no body bias: with the well
* on vdd it had about 0.6 V of it near the end of the charge, and at ss, 1.71 V, -40 c nbias was
* still 35 mV short when the pulse ended
xmfastp diode fastb nbias diode sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias sits near 1.05 V, where the nfet alone left it 17 mV short at tt

* one-shot for the switch
xrdelay en delay vss sky130_fd_pr__res_xhigh_po w=0.35 l=340 $ 2.5 Mohm
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ mim, as an nfet gate below threshold cut the pulse to 30 ns; 42 um so the pulse outlasts the tank's and vcm's settling at 1.71 V, -40 c
xmdelayrst delay enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rearms at once
xmdinvp delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l against crowbar current
xmdinvn delayb delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l against crowbar current
xmnandpa fastb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnandpb fastb delayb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnandna fastb en nandmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnandnb nandmid delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinvp fast fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinvn fast fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm follower and its replica
* the two lvt devices sit in a p-well of their own in deep n-well with the bulk on the source,
* because with the bulk on vss the diode sat 0.69 V above vcmset at ss_hot and left xmpvcmset no headroom
xmpvcmset vcmgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpref, 11.4 uA
xmvcmset vcmgate vcmgate vcmset vcmset sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt in weak inversion, 0.45 V at ss_hot
xrvcm vcmset vss vss sky130_fd_pr__res_high_po w=0.35 l=87 $ vcm 0.955 V at tt
xcvcmgatea vcmgate vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ vcm noise 69 nV/rtHz at 1 MHz, tt
xcvcmgateb vcmgate vss sky130_fd_pr__cap_mim_m3_2 w=40 l=40 $ stacked on xcvcmgatea
xmvcm vdd vcmgate vcm vcm sky130_fd_pr__nfet_01v8_lvt w=384 l=0.5 ad=111.36 as=111.36 pd=768.58 ps=768.58 $ 12x xmvcmset, 357 ohm at 1 MHz, tt
xmvcmsink vcm nbias vsa vss sky130_fd_pr__nfet_01v8 w=36.3 l=2 ad=10.53 as=10.53 pd=73.18 ps=73.18 $ as xmdiode, 125 uA
xrvd0 vsa vsb vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrvd1 vsb vsc vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrvd2 vsc vsd vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrvd3 vsd vse vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0
xrvd4 vse vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1 $ as xrdd0

* vcm decoupling
xcvcma vcm vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gate cap in inversion
xcvcmb vcm vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gate cap in inversion
xcvcmc vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.4 ohm at 6.4 GHz, tt
xcvcmd vcm vss sky130_fd_pr__cap_mim_m3_2 w=40 l=40 $ stacked on xcvcmc

* disable
xmoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffref ref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffsense sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffstart start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffdiode diode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffvcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dco_bias
