dco fine carry: how much of a correction across a carry the tank holds in its own reference cycle
* The loop reads each correction from 1 ns after the reference edge to the next edge (10 ns).
* A fine step that switches a large bit kicks the varactor gates' common mode through the
* varactors' channel charge; the tank follows as the gates settle back to vcm through their
* resistors. Each case steps the fine code at 60 ns and prints, for the window of 61 to 71 ns,
* the share of the settled step that the tank's phase shows, with the periods before (48 to
* 58 ns) and after (from 90 ns) each the mean of 32:
*   held = (33 periods before - time of 33 periods from 61 ns) / (33 * (period before - after)),
* and the mean shift of the gates' common mode over the same window.
* One is an instant step; the loop's check reads a correction as wrong beyond 0.2 of its size.
.include header.spice
.include cells/dco_core.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice
.include cells/dco.spice

.param coarse=23 from=194 to=227
.param c0={coarse-2*floor(coarse/2)} c1={floor(coarse/2)-2*floor(coarse/4)} c2={floor(coarse/4)-2*floor(coarse/8)}
.param c3={floor(coarse/8)-2*floor(coarse/16)} c4={floor(coarse/16)-2*floor(coarse/32)} c5={floor(coarse/32)}
.param a0={from-2*floor(from/2)} a1={floor(from/2)-2*floor(from/4)} a2={floor(from/4)-2*floor(from/8)}
.param a3={floor(from/8)-2*floor(from/16)} a4={floor(from/16)-2*floor(from/32)} a5={floor(from/32)-2*floor(from/64)}
.param a6={floor(from/64)-2*floor(from/128)} a7={floor(from/128)}
.param b0={to-2*floor(to/2)} b1={floor(to/2)-2*floor(to/4)} b2={floor(to/4)-2*floor(to/8)}
.param b3={floor(to/8)-2*floor(to/16)} b4={floor(to/16)-2*floor(to/32)} b5={floor(to/32)-2*floor(to/64)}
.param b6={floor(to/64)-2*floor(to/128)} b7={floor(to/128)}

vsupply vdd 0 {vdd}
vsupplyn vss 0 0
ven en 0 {vdd}

vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vc3 c3 0 {c3*vdd}
vc4 c4 0 {c4*vdd}
vc5 c5 0 {c5*vdd}

* fine lines through 200 ohm, about a kit buf_2's output, with 30 ps edges at 60 ns
vf0 f0s 0 pwl(0 {a0*vdd} 60n {a0*vdd} 60.03n {b0*vdd})
vf1 f1s 0 pwl(0 {a1*vdd} 60n {a1*vdd} 60.03n {b1*vdd})
vf2 f2s 0 pwl(0 {a2*vdd} 60n {a2*vdd} 60.03n {b2*vdd})
vf3 f3s 0 pwl(0 {a3*vdd} 60n {a3*vdd} 60.03n {b3*vdd})
vf4 f4s 0 pwl(0 {a4*vdd} 60n {a4*vdd} 60.03n {b4*vdd})
vf5 f5s 0 pwl(0 {a5*vdd} 60n {a5*vdd} 60.03n {b5*vdd})
vf6 f6s 0 pwl(0 {a6*vdd} 60n {a6*vdd} 60.03n {b6*vdd})
vf7 f7s 0 pwl(0 {a7*vdd} 60n {a7*vdd} 60.03n {b7*vdd})
rf0 f0s f0 200
rf1 f1s f1 200
rf2 f2s f2 200
rf3 f3s f3 200
rf4 f4s f4 200
rf5 f5s f5 200
rf6 f6s f6 200
rf7 f7s f7 200

* proportional bank at its centre, four units on
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vp3 p3 0 {vdd}
vp4 p4 0 0
vp5 p5 0 0
vp6 p6 0 0
vp7 p7 0 0

xdco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss dco

* inputs of div_buf and clk_buf, about 6 fF a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* preset near the oscillating common mode, as dco_fine_tb.sp
.ic v(outp)=1.15 v(outn)=1.06
.options method=trap klu reltol=1e-4 vntol=1e-11

.control
set numdgt=10
* bit 5 on (the loop's miss at ff_cold), bit 5 off, bit 6's carry on
foreach case 1 2 3
  if $case = 1
    alterparam from = 194
    alterparam to = 227
  end
  if $case = 2
    alterparam from = 227
    alterparam to = 194
  end
  if $case = 3
    alterparam from = 191
    alterparam to = 224
  end
  reset
  tran 1p 110n 0 1p
  let vd = v(outp) - v(outn)
  meas tran before_a when vd=0 rise=1 from=48n
  meas tran before_b when vd=0 rise=33 from=48n
  meas tran after_a when vd=0 rise=1 from=90n
  meas tran after_b when vd=0 rise=33 from=90n
  meas tran start when vd=0 rise=1 from=61n
  meas tran stop when vd=0 rise=34 from=61n
  let before = (before_b - before_a) / 32
  let after = (after_b - after_a) / 32
  let held = (33 * before - (stop - start)) / (33 * (before - after))
  let step_khz = (1 / after - 1 / before) / 1e3
  echo "carry_case = $case"
  print held step_khz
  let gate = (v(xdco.xfine.ga) + v(xdco.xfine.gb)) / 2
  meas tran gate_before avg gate from=50n to=59n
  meas tran gate_window avg gate from=61n to=71n
  let gate_kick_mv = (gate_window - gate_before) * 1e3
  print gate_kick_mv
end
.endc
.end
