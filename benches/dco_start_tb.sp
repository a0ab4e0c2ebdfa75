dco band edges, amplitude and supply current
.include header.spice
.include cells/dco_core.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice
.include cells/dco.spice

.param code=0
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)}

vsupply vdd 0 {vdd}
vsupplyn vss 0 0

* coarse code from the rails
vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vc3 c3 0 {c3*vdd}
vc4 c4 0 {c4*vdd}
vc5 c5 0 {c5*vdd}

* fine at mid, four proportional units on
vhigh hi 0 {vdd}
xdco outp outn c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss vss hi hi hi hi hi vss vss vss vss en vdd vss dco

* enable through a source impedance, high from the operating point, because the filtered tail
* gate takes 0.3 to 0.8 us to charge from en (dco_bias_start_tb.sp runs that start)
ven enx 0 {vdd}
ren enx en 50

* divider and output buffer inputs
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* 10 mV imbalance as the start-up kick
.ic v(outp)=0.905 v(outn)=0.895
.options method=trap

.control
set wr_singlescale
foreach code 0 32 63
  alterparam code = $code
  reset
  tran 5p 60n 0 5p
  let vdiff = v(outp) - v(outn)
  meas tran tfirst when vdiff=0 rise=1 td=40n
  meas tran tlast when vdiff=0 rise=41 td=40n
  meas tran ptop max v(outp) from=45n to=60n
  meas tran pbot min v(outp) from=45n to=60n
  meas tran ntop max v(outn) from=45n to=60n
  meas tran nbot min v(outn) from=45n to=60n
  meas tran isupply avg i(vsupply) from=45n to=60n
  let freq = 40 / (tlast - tfirst)
  let ampp = (ptop - pbot) / 2
  let ampn = (ntop - nbot) / 2
  let current = -isupply
  echo coarse = $code
  print freq ampp ampn current
end
.endc
.end
