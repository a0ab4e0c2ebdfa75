.subckt dco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss
xcore outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss dco_core
xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 vcm vdd vss dco_fine_bank
xbias nbias vcm en vdd vss dco_bias
lcoil outp outn 1.5n
cw_vcm vcm vss 5f
.ends dco
