dco start from en: fast-charge pulse and nbias against the tail-mirror diode before and after it ends
.include header.spice
.include cells/dco_core.spice
.include cells/dco_fine_bank.spice
.include cells/dco_bias.spice
.include cells/dco.spice
* the pdk root is fixed at /opt/pdk here because ngspice expands no environment variable in .include
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vsupplyn vss 0 0

* band 25, fine 176, two proportional units, from kit line drivers
xdrvc0 vdd vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xdrvc1 vss vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xdrvc2 vss vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xdrvc3 vdd vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xdrvc4 vdd vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xdrvc5 vss vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xdrvf0 vss vss vss vdd vdd f0 sky130_fd_sc_hd__buf_2
xdrvf1 vss vss vss vdd vdd f1 sky130_fd_sc_hd__buf_2
xdrvf2 vss vss vss vdd vdd f2 sky130_fd_sc_hd__buf_2
xdrvf3 vss vss vss vdd vdd f3 sky130_fd_sc_hd__buf_2
xdrvf4 vdd vss vss vdd vdd f4 sky130_fd_sc_hd__buf_2
xdrvf5 vdd vss vss vdd vdd f5 sky130_fd_sc_hd__buf_2
xdrvf6 vss vss vss vdd vdd f6 sky130_fd_sc_hd__buf_2
xdrvf7 vdd vss vss vdd vdd f7 sky130_fd_sc_hd__buf_2
xdrvp0 vdd vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xdrvp1 vdd vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xdrvp2 vss vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xdrvp3 vss vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xdrvp4 vss vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xdrvp5 vss vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xdrvp6 vss vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xdrvp7 vss vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2

xdco outp outn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 en vdd vss dco

* inputs of div_buf and clk_buf, about 6 fF a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* enable through a source impedance
ven enx 0 pwl(0 0 20n 0 20.03n {vdd})
ren enx en 50

* small differential kick once the tail conducts
ikick outn outp pulse(0 10u 300n 100p 100p 100p)

* vntol 1e-11, because at the default the 2.3 Mohm node creeps by several mV/us. The step is
* left to the truncation error, 20 to 40 ps on the running tank, to hold the run near 15 minutes
* of CPU. At this reltol the mean of nbias wanders by about 2 mV once the switch has opened, and
* creeps by up to 5 mV in the microsecond after it. The run ends 1.4 us after the longest pulse.
.options method=trap klu reltol=1e-3 vntol=1e-11
.save v(en) v(xdco.nbias) v(xdco.xbias.diode) v(xdco.xbias.fast) v(outp) v(outn)
.tran 50p 7.3u

* The run is a plain deck of its own that streams its raw file, so a stopped run can still be
* read. The first shell line copies this deck up to the control block, without quotes, which
* ngspice's shell command strips. The operating point at the end is there because batch mode
* fails a deck that runs no analysis of its own.
.control
shell sed -n -e /^.control/q -e wdco_bias_cold_run.sp dco_bias_cold_tb.sp
shell ngspice -b -r dco_bias_cold.raw dco_bias_cold_run.sp
load dco_bias_cold.raw
let error = 1000 * (v(xdco.nbias) - v(xdco.xbias.diode))
let half = v(en)[length(time) - 1] / 2
let tend = time[length(time) - 1]

* pulse and errors after it, positive when nbias is above the diode
meas tran fast_rise when v(xdco.xbias.fast)=half rise=1
meas tran fast_fall when v(xdco.xbias.fast)=half fall=1
let pulse_us = 1e6 * (fast_fall - fast_rise)
let end_from = fast_fall + 50n
let end_to = fast_fall + 100n
let late_from = fast_fall + 1.05u
let late_to = fast_fall + 1.1u
* meas reads a window past the last point as zero, so a pulse too long for the run must fail it
if late_to > tend
  echo error: the run ends before the window 1 us after the pulse
end
meas tran nbias_error_end_mv avg error from=$&end_from to=$&end_to
meas tran nbias_error_late_mv avg error from=$&late_from to=$&late_to
meas tran nbias_error_search_mv avg error from=2.02u to=2.04u
meas tran nbias_error_1us_mv avg error from=1.02u to=1.04u
meas tran diode_end avg v(xdco.xbias.diode) from=$&end_from to=$&end_to
print pulse_us nbias_error_1us_mv nbias_error_search_mv nbias_error_end_mv nbias_error_late_mv diode_end tend
op
.endc
.end
