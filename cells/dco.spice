.subckt dco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss
xcore outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss dco_core
xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 vcm vdd vss dco_fine_bank
xbias nbias vcm en vdd vss dco_bias

* coil pi model
rcoilp outp coila 1.13
lcoil coila coilb 1.5n
rcoiln coilb outn 1.13
coxp outp subp 150f
rsubp subp vss 287
coxn outn subn 150f
rsubn subn vss 287

* wire estimates outside the drawn core, whose own wiring comes with its extraction: the tank
* lines to the coil, the fine bank's series plates and the buffers, about 60 um of met4 a side;
* the code and bias lines from their drivers. The fine bank's lines behind its series plates are
* inner nodes of that cell and carry their estimate there.
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_nbias nbias vss 5f
cw_vcm vcm vss 5f
cw_en en vss 5f
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f
cw_c4 c4 vss 10f
cw_c5 c5 vss 10f
cw_f0 f0 vss 5f
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
cw_f3 f3 vss 5f
cw_f4 f4 vss 5f
cw_f5 f5 vss 5f
cw_f6 f6 vss 5f
cw_f7 f7 vss 5f
cw_p0 p0 vss 5f
cw_p1 p1 vss 5f
cw_p2 p2 vss 5f
cw_p3 p3 vss 5f
cw_p4 p4 vss 5f
cw_p5 p5 vss 5f
cw_p6 p6 vss 5f
cw_p7 p7 vss 5f
.ends dco
