dco start from en with its bias: nbias, vcm, tank frequency and the nodes behind the plates
.include header.spice
.include cells/dco_core.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice
.include cells/dco.spice

vsupply vdd 0 {vdd}
vsupplyn vss 0 0

* coarse code 0, every switch off, so the nodes behind the plates swing the most
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* fine at mid, four proportional units on
vhigh hi 0 {vdd}
xdco outp outn c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss vss hi hi hi hi hi vss vss vss vss en vdd vss dco

* enable through a source impedance
ven enx 0 pwl(0 0 20n 0 20.03n {vdd})
ren enx en 50

* divider and output buffer inputs
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* 10 mV imbalance as the start-up kick
.ic v(outp)=0.905 v(outn)=0.895
* reltol 1e-4, because at the default nbias crept up by about 25 mV/us once the filter resistor
* alone held it, an error of the Newton tolerance on the tail gate's displacement current
.options method=trap reltol=1e-4

.control
save v(outp) v(outn) v(en) v(xdco.nbias) v(xdco.vcm) v(xdco.xcore.sa5) v(xdco.xcore.sb5) v(xdco.xfine.ga) v(xdco.xfine.gb) i(vsupply)
tran 5p 4.02u 0 5p
let vdiff = v(outp) - v(outn)

* tank at 1 us and at 2 us after en
meas tran tfirst_1us when vdiff=0 rise=1 td=1.0u
meas tran tlast_1us when vdiff=0 rise=61 td=1.0u
meas tran tfirst_2us when vdiff=0 rise=1 td=1.98u
meas tran tlast_2us when vdiff=0 rise=61 td=1.98u
let freq_1us = 60 / (tlast_1us - tfirst_1us)
let freq_2us = 60 / (tlast_2us - tfirst_2us)
let freq_drift = freq_2us - freq_1us
meas tran tank_top max v(outp) from=2.0u to=2.02u
meas tran tank_bottom min v(outp) from=2.0u to=2.02u
meas tran dco_current avg i(vsupply) from=2.0u to=2.02u
let supply_current = -dco_current

* bias nodes
meas tran nbias_1us avg v(xdco.nbias) from=1.0u to=1.02u
meas tran nbias_2us avg v(xdco.nbias) from=2.0u to=2.02u
let nbias_drift = nbias_2us - nbias_1us
meas tran vcm_2us avg v(xdco.vcm) from=2.0u to=2.02u

* largest voltages behind the plates over the last 20 ns
meas tran switch_node_max max v(xdco.xcore.sa5) from=2.0u to=2.02u
meas tran switch_node_min min v(xdco.xcore.sa5) from=2.0u to=2.02u
meas tran varactor_gate_max max v(xdco.xfine.ga) from=2.0u to=2.02u
meas tran varactor_gate_min min v(xdco.xfine.ga) from=2.0u to=2.02u
let switch_swing = (switch_node_max - switch_node_min) / 2
let varactor_swing = (varactor_gate_max - varactor_gate_min) / 2
print freq_1us freq_2us freq_drift supply_current nbias_1us nbias_2us nbias_drift vcm_2us
print switch_node_max switch_swing varactor_gate_max varactor_swing

* settling record, 20 ns windows
foreach start 0.5u 1.0u 1.5u 2.0u 2.5u 3.0u 3.5u 4.0u
  meas tran nbias_w avg v(xdco.nbias) from=$start to=$start+20n
  meas tran vcm_w avg v(xdco.vcm) from=$start to=$start+20n
  meas tran tfirst_w when vdiff=0 rise=1 td=$start
  meas tran tlast_w when vdiff=0 rise=61 td=$start
  let freq_w = 60 / (tlast_w - tfirst_w)
  echo window = $start
  print nbias_w vcm_w freq_w
end

* start-up times from en
let nbias_99 = 0.99 * nbias_2us
meas tran nbias_rise when v(xdco.nbias)=nbias_99 rise=1
meas tran tank_rise when vdiff=0.5 rise=1
let nbias_start = nbias_rise - 20n
let tank_start = tank_rise - 20n
print nbias_start tank_start
.endc
.end
