dco proportional unit and fine lsb in the band nearest 3.2 GHz
.include header.spice
.include cells/dco_core.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice
.include cells/dco.spice

.param coarse=27 fine=128 prop=4
.param c0={coarse-2*floor(coarse/2)} c1={floor(coarse/2)-2*floor(coarse/4)} c2={floor(coarse/4)-2*floor(coarse/8)}
.param c3={floor(coarse/8)-2*floor(coarse/16)} c4={floor(coarse/16)-2*floor(coarse/32)} c5={floor(coarse/32)}
.param f0={fine-2*floor(fine/2)} f1={floor(fine/2)-2*floor(fine/4)} f2={floor(fine/4)-2*floor(fine/8)}
.param f3={floor(fine/8)-2*floor(fine/16)} f4={floor(fine/16)-2*floor(fine/32)} f5={floor(fine/32)-2*floor(fine/64)}
.param f6={floor(fine/64)-2*floor(fine/128)} f7={floor(fine/128)}

vsupply vdd 0 {vdd}
vsupplyn vss 0 0
ven en 0 {vdd}

* code lines through about 1 kohm of kit poly, as from a kit buffer
vc0 c0_drive 0 {c0*vdd}
vc1 c1_drive 0 {c1*vdd}
vc2 c2_drive 0 {c2*vdd}
vc3 c3_drive 0 {c3*vdd}
vc4 c4_drive 0 {c4*vdd}
vc5 c5_drive 0 {c5*vdd}
vf0 f0_drive 0 {f0*vdd}
vf1 f1_drive 0 {f1*vdd}
vf2 f2_drive 0 {f2*vdd}
vf3 f3_drive 0 {f3*vdd}
vf4 f4_drive 0 {f4*vdd}
vf5 f5_drive 0 {f5*vdd}
vf6 f6_drive 0 {f6*vdd}
vf7 f7_drive 0 {f7*vdd}
vp0 p0_drive 0 {(prop>0)*vdd}
vp1 p1_drive 0 {(prop>1)*vdd}
vp2 p2_drive 0 {(prop>2)*vdd}
vp3 p3_drive 0 {(prop>3)*vdd}
vp4 p4_drive 0 {(prop>4)*vdd}
vp5 p5_drive 0 {(prop>5)*vdd}
vp6 p6_drive 0 {(prop>6)*vdd}
vp7 p7_drive 0 {(prop>7)*vdd}
xrc0 c0_drive c0 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrc1 c1_drive c1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrc2 c2_drive c2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrc3 c3_drive c3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrc4 c4_drive c4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrc5 c5_drive c5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf0 f0_drive f0 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf1 f1_drive f1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf2 f2_drive f2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf3 f3_drive f3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf4 f4_drive f4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf5 f5_drive f5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf6 f6_drive f6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrf7 f7_drive f7 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp0 p0_drive p0 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp1 p1_drive p1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp2 p2_drive p2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp3 p3_drive p3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp4 p4_drive p4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp5 p5_drive p5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp6 p6_drive p6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp7 p7_drive p7 vss sky130_fd_pr__res_high_po w=0.69 l=1

xdco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss dco

* inputs of div_buf and clk_buf, about 6 fF a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* The operating point holds the preset difference as a current in the coil, which starts the
* tank near its final swing. The common mode follows the run before.
* The preset common mode also leaves a slow bias offset that holds the tank frequency for the
* whole run (about 0.17 MHz per mV of preset at ff_cold), so it is handed on in whole millivolts
* (cm) and microvolts (cm_micro), because $& gives only six digits.
.param cm=1.1 cm_micro=0
.ic v(outp)={cm+cm_micro*1e-6+0.045} v(outn)={cm+cm_micro*1e-6-0.045}

* tight newton tolerance, and a trtol so large that the step stays fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50

.control
save v(outp) v(outn)
set numdgt = 15
set step = 6.25e-12
setplot new
set results = $curplot
let band = 40
let direction = 0
let crossed = 0
let best = -1
let distance = 1e12
let kept = 0
let runs = 0

* band search, fine 128 and four units, 40 cycles after 20 ns
* The walk starts at band 40, near 3.2 GHz on the schematic core at tt, and moves one band a run
* towards 3.2 GHz until it has passed it. Its first run only takes the common mode, because
* from the default preset band 40 read 10 MHz low at ff_cold.
while runs < 64
  set searched = $&band
  alterparam coarse = $searched
  reset
  tran $step 40n 0 $step
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let span = 0
  let common = 0
  meas tran span trig vd val=0 td=20n rise=1 targ vd val=0 td=20n rise=41
  meas tran common avg vcm from=20n to=40n
  if span <= 0
    echo error: no oscillation in band $searched
    quit 1
  end
  let freq = tan(pi * $step * 40 / span) / (pi * $step)
  let whole = floor(common * 1000) / 1000
  let rest = (common - whole) * 1e6
  alterparam cm = $&whole
  alterparam cm_micro = $&rest
  set simulation = $curplot
  setplot $results
  let found = {$simulation}.freq
  destroy $simulation
  echo search band $searched frequency $&found

  if runs > 0
    if abs(found - 3.2e9) < distance
      let distance = abs(found - 3.2e9)
      let best = band
      let kept = found
    end

    * a higher band runs lower
    let side = 1
    if found < 3.2e9
      let side = -1
    end
    if direction eq 0
      let direction = side
    end
    if side ne direction
      let crossed = 1
      break
    end
    let band = band + direction
    if band < 0 or band > 63
      echo error: no band on the far side of 3.2 GHz
      quit 1
    end
  end
  let runs = runs + 1
end
if crossed eq 0
  echo error: band search did not pass 3.2 GHz
  quit 1
end
echo band = $&best
alterparam coarse = $&best

* The long runs place the kept band's period at 50.382 steps, where the crossings carry no beat
* with the grid (doc/failures/dco_prop_grid_beat.md). At 6.25 ps band 43 at tt beat 22.6 kHz apart.
let chosen = 1 / (kept * 50.382)
set step = $&chosen
echo step = $step

* two short runs and one long run in the kept band with no unit take its own common mode
alterparam prop = 0
foreach lead 1 2
  reset
  tran $step 40n 0 $step
  let vcm = (v(outp) + v(outn)) / 2
  let common = 0
  meas tran common avg vcm from=20n to=40n
  let whole = floor(common * 1000) / 1000
  let rest = (common - whole) * 1e6
  echo lead $lead common $&whole v and $&rest uv
  alterparam cm = $&whole
  alterparam cm_micro = $&rest
  destroy $curplot
end
reset
tran $step 1000n 200n $step
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let common = 0
meas tran common avg vcm from=200n to=1000n
let whole = floor(common * 1000) / 1000
let rest = (common - whole) * 1e6
echo lead 3 common $&whole v and $&rest uv
wrdata lead_0.txt vd
alterparam cm = $&whole
alterparam cm_micro = $&rest
destroy $curplot

* long runs, written from 200 ns on and read in two windows by benches/period.py
foreach prop 0 1 2 3 4 5 6 7 8
  alterparam prop = $prop
  reset
  tran $step 1000n 200n $step
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let swing = 0
  let common = 0
  meas tran swing pp vd from=200n to=1000n
  meas tran common avg vcm from=200n to=1000n
  if swing < 0.2
    echo error: no oscillation at prop $prop
    quit 1
  end
  let whole = floor(common * 1000) / 1000
  let rest = (common - whole) * 1e6
  echo prop $prop swing $&swing common $&whole v and $&rest uv
  wrdata prop_{$prop}.txt vd
  alterparam cm = $&whole
  alterparam cm_micro = $&rest
  destroy $curplot
end

alterparam prop = 4
foreach fine 0 255
  alterparam fine = $fine
  reset
  tran $step 40n 0 $step
  let vcm = (v(outp) + v(outn)) / 2
  let common = 0
  meas tran common avg vcm from=20n to=40n
  let whole = floor(common * 1000) / 1000
  let rest = (common - whole) * 1e6
  alterparam cm = $&whole
  alterparam cm_micro = $&rest
  destroy $curplot

  reset
  tran $step 1000n 200n $step
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let swing = 0
  let common = 0
  meas tran swing pp vd from=200n to=1000n
  meas tran common avg vcm from=200n to=1000n
  if swing < 0.2
    echo error: no oscillation at fine $fine
    quit 1
  end
  let whole = floor(common * 1000) / 1000
  let rest = (common - whole) * 1e6
  echo fine $fine swing $&swing common $&whole v and $&rest uv
  wrdata fine_{$fine}.txt vd
  alterparam cm = $&whole
  alterparam cm_micro = $&rest
  destroy $curplot
end
.endc
.end
