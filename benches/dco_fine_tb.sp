dco fine and proportional steps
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

* codes from the rails
vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vc3 c3 0 {c3*vdd}
vc4 c4 0 {c4*vdd}
vc5 c5 0 {c5*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}
vf5 f5 0 {f5*vdd}
vf6 f6 0 {f6*vdd}
vf7 f7 0 {f7*vdd}
vp0 p0 0 {(prop>0)*vdd}
vp1 p1 0 {(prop>1)*vdd}
vp2 p2 0 {(prop>2)*vdd}
vp3 p3 0 {(prop>3)*vdd}
vp4 p4 0 {(prop>4)*vdd}
vp5 p5 0 {(prop>5)*vdd}
vp6 p6 0 {(prop>6)*vdd}
vp7 p7 0 {(prop>7)*vdd}

xdco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss dco

* inputs of div_buf and clk_buf, about 6 fF a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* preset at the oscillating common mode; the offset across the coil sets its starting
* current, which brings the tank close to its steady amplitude in the first cycles
.ic v(outp)=1.15 v(outn)=1.06
.options method=trap

.control
set numdgt=10
setplot new
set results = $curplot

* four fine codes in each band, proportional bank at mid
foreach coarse 0 27
  alterparam coarse = $coarse
  foreach setting 1 2 3 4
    if $setting = 1
      alterparam fine = 128
    end
    if $setting = 2
      alterparam fine = 127
    end
    if $setting = 3
      alterparam fine = 0
    end
    if $setting = 4
      alterparam fine = 255
    end
    reset
    tran 2p 30n 0 2p
    let vdiff = v(outp) - v(outn)
    let tstart = 0
    let tstop = 0
    meas tran tstart when vdiff=0 rise=60
    meas tran tstop when vdiff=0 rise=90
    if tstop <= tstart
      echo error: no oscillation at coarse $coarse setting $setting
      quit 1
    end
    let freq = 30 / (tstop - tstart)
    set simulation = $curplot
    setplot $results
    let freq{$setting} = {$simulation}.freq
    destroy $simulation
  end
  echo coarse = $coarse
  setplot $results
  let fine_mid = freq1
  let fine_range = freq3 - freq4
  let lsb_mean = fine_range / 255
  let carry_step = freq2 - freq1
  print fine_mid fine_range lsb_mean carry_step
end
.endc
.end
