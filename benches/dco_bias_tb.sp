dco bias: tail current over temperature and supply, noise, settling from en, vcm impedance, kick and ripple
.include header.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice

* the core's tail, as drawn in dco_core
.subckt core_tail drain gate vss
xmtaila drain gate source vss sky130_fd_pr__nfet_01v8 w=726 l=2 ad={726*0.29} as={726*0.29} pd={2*(726+0.29)} ps={2*(726+0.29)}
xmtailb drain gate source vss sky130_fd_pr__nfet_01v8 w=726 l=2 ad={726*0.29} as={726*0.29} pd={2*(726+0.29)} ps={2*(726+0.29)}
xrdeg0 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg1 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg2 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg3 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg4 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg5 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg6 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
xrdeg7 source vss vss sky130_fd_pr__res_high_po w=5.73 l=5.1
.ends core_tail

vsupply vdd1 0 dc {vdd} ac 1
vpush vdd vdd1 0
vbiasmeter vdd vddbias 0
xbias nbias vcm en vddbias 0 dco_bias

* enable through a source impedance, dc value for the operating points
ven enx 0 dc {vdd} pwl(0 0 2u 0 2.03u {vdd})
ren enx en 50

* the core's load on nbias: tail with its drain at its mean voltage in oscillation, clamp, enable
vtail tail 0 0.44
xtail tail nbias 0 core_tail
xmclamp nbias enbcore 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvp enbcore en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmeninvn enbcore en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the fine bank on vcm with the tank nodes at their common mode, mid code
vtankp outp 0 1.1
vtankn outn 0 1.1
xfine outp outn 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 0 0 0 vcm vdd 0 dco_fine_bank

* second bias started by its supply ramp with en tied high, and its own tail
vramp vddramp 0 dc {vdd} pwl(0 0 20u {vdd})
xbiasramp nbiasramp vcmramp vddramp vddramp 0 dco_bias
vtailramp tailramp 0 0.44
xtailramp tailramp nbiasramp 0 core_tail

* third bias, en high from the operating point, with its own fine bank
* fine bit 6 rises at 20 ns, and the tank swings ±0.6 V at 3.2 GHz from 50 ns
xbiaskick nbiaskick vcmkick vdd vdd 0 dco_bias
vtailkick tailkick 0 0.44
xtailkick tailkick nbiaskick 0 core_tail
vcodex codex 0 pwl(0 0 20n 0 20.03n {vdd})
rcode codex code 50
vkickp kickp 0 dc 1.1 sin(1.1 0.6 3.2g 50n)
vkickn kickn 0 dc 1.1 sin(1.1 -0.6 3.2g 50n)
xfinekick kickp kickn 0 0 0 0 0 0 code vdd vdd vdd vdd vdd 0 0 0 0 vcmkick vdd 0 dco_fine_bank
cw_vcmkick vcmkick 0 5f

* test current into vcm for its output impedance
izvcm 0 vcm dc 0 ac 0

* wire estimates as in the dco parent
cw_nbias nbias 0 5f
cw_vcm vcm 0 5f
cw_en en 0 5f

* tail current as a voltage for .noise
htail tailnoise 0 vtail -1

.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set wr_singlescale

* the corner's operating point
op
let itail = -i(vtail)
let isupply = i(vbiasmeter)
let nbias = v(nbias)
let vcm = v(vcm)
let vref = v(xbias.ref)
let vcm_inversion = v(vcm) - @m.xbias.xcvcma.msky130_fd_pr__nfet_01v8[vth]
let tail_gm = 2 * @m.xtail.xmtaila.msky130_fd_pr__nfet_01v8[gm]
print itail isupply nbias vcm vref vcm_inversion tail_gm
set nbiasfinal = "$&nbias"
set itail0 = "$&itail"
set nbias0 = "$&nbias"
set vcm0 = "$&vcm"

* noise of the tail current and of vcm
noise v(tailnoise) vsupply lin 1 1meg 1meg 1
let itail_noise_1meg = onoise_spectrum
let tail_own_noise_1meg = sqrt(2) * {onoise.m.xtail.xmtaila.msky130_fd_pr__nfet_01v8}
let filter_noise_1meg = {onoise_r.xbias.xrfilt.rbody}
let bias_noise_1meg = sqrt(itail_noise_1meg^2 - tail_own_noise_1meg^2)
print itail_noise_1meg tail_own_noise_1meg bias_noise_1meg filter_noise_1meg
noise v(tailnoise) vsupply lin 1 100k 100k 1
let itail_noise_100k = onoise_spectrum
let tail_own_noise_100k = sqrt(2) * {onoise.m.xtail.xmtaila.msky130_fd_pr__nfet_01v8}
let bias_noise_100k = sqrt(itail_noise_100k^2 - tail_own_noise_100k^2)
print itail_noise_100k tail_own_noise_100k bias_noise_100k
noise v(vcm) vsupply lin 1 1meg 1meg 1
let vcm_noise_1meg = onoise_spectrum
print vcm_noise_1meg

* vcm output impedance, the supply's ac source off
alter @vsupply[acmag] = 0
alter @izvcm[acmag] = 1
ac lin 1 1meg 1meg
let vcm_z_1meg = mag(v(vcm))
print vcm_z_1meg
ac lin 1 6.4g 6.4g
let vcm_z_6g4 = mag(v(vcm))
print vcm_z_6g4
alter @izvcm[acmag] = 0
alter @vsupply[acmag] = 1

* supply pushing, 10 mV
alter vpush dc = 0.01
op
let itail_push = -i(vtail) - $itail0
let nbias_push = v(nbias) - $nbias0
let vcm_push = v(vcm) - $vcm0
print itail_push nbias_push vcm_push
alter vpush dc = 0

* start from en and settling of nbias, the swinging tank held still
alter @vkickp[sin] = [ 1.1 0 3.2g 50n ]
alter @vkickn[sin] = [ 1.1 0 3.2g 50n ]
tran 20n 150u 0 20n
let err = abs(v(nbias) - $nbiasfinal)
meas tran fast_width trig v(xbias.fast) val=0.9 rise=1 targ v(xbias.fast) val=0.9 fall=1
meas tran settle_abs when err=0.2m cross=last
let settle = settle_abs - 2u
meas tran nbias_4us find v(nbias) at=6u
meas tran nbias_50us find v(nbias) at=52u
let err_4us = nbias_4us - $nbiasfinal
let err_50us = nbias_50us - $nbiasfinal
meas tran vcm_4us find v(vcm) at=6u
meas tran ramp_ref find v(xbiasramp.ref) at=150u
meas tran main_ref find v(xbias.ref) at=150u
let ramp_ref_error = ramp_ref - main_ref
print settle err_4us err_50us vcm_4us ramp_ref_error
wrdata dco_bias_start.txt v(en) v(nbias) v(xbias.diode) v(vcm) v(xbias.fast) i(vtail)

* vcm after a fine code step and under a swinging tank
alter @vkickp[sin] = [ 1.1 0.6 3.2g 50n ]
alter @vkickn[sin] = [ 1.1 -0.6 3.2g 50n ]
tran 5p 70n 0 5p
meas tran vcm_before avg v(vcmkick) from=15n to=20n
meas tran vcm_after avg v(vcmkick) from=45n to=50n
meas tran vcm_kick_max max v(vcmkick) from=20n to=45n
meas tran vcm_kick_min min v(vcmkick) from=20n to=45n
let vcm_kick = vcm_kick_max - vcm_before
let vcm_kick_low = vcm_kick_min - vcm_before
let kickerr = abs(v(vcmkick) - vcm_after)
meas tran vcm_settle_abs when kickerr=1m cross=last from=20n to=50n
let vcm_settle = vcm_settle_abs - 20n
meas tran vcm_ripple_max max v(vcmkick) from=60n to=70n
meas tran vcm_ripple_min min v(vcmkick) from=60n to=70n
meas tran vcm_swinging avg v(vcmkick) from=60n to=70n
let vcm_ripple = vcm_ripple_max - vcm_ripple_min
let vcm_shift = vcm_swinging - vcm_after
print vcm_kick vcm_kick_low vcm_settle vcm_ripple vcm_shift
wrdata dco_bias_kick.txt v(vcmkick) v(code)

* tail current over temperature
option temp=-40
op
let itail_m40c = -i(vtail)
let vcm_m40c = v(vcm)
print itail_m40c vcm_m40c
option temp=27
op
let itail_27c = -i(vtail)
let vcm_27c = v(vcm)
print itail_27c vcm_27c
option temp=125
op
let itail_125c = -i(vtail)
let vcm_125c = v(vcm)
print itail_125c vcm_125c
.endc
.end
