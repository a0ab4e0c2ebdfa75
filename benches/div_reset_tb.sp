div32 reset release from a reference-clocked kit flop
.include header.spice
.include cells/div_buf.spice
.include cells/div2_tspc.spice
.include cells/div2_tspc_clear.spice
.include cells/div_out.spice
.include cells/div32.spice
* the pdk root is fixed at /opt/pdk here because ngspice expands no environment variable in .include
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=3.2e9 shift=0
.param tfirst={1n+shift}

vground vss 0 0
vsupply vdd 0 {vdd}

* tank stand-in as in div_tb
vtankp tankp 0 dc {vdd/2} sin({vdd/2} 0.5 {fin})
vtankn tankn 0 dc {vdd/2} sin({vdd/2} -0.5 {fin})
rtankp tankp inp 200
rtankn tankn inn 200
xbuffer inp inn clk vdd vss div_buf

* 100 MHz reference, 50 ps edges through 50 ohm, the release edge at 21 ns
vref ref_source 0 pulse(0 {vdd} {tfirst} 50p 50p 4.95n 10n)
rref ref_source ref 50
cw_ref ref vss 20f
vrelease release_source 0 pwl(0 0 {tfirst+15n} 0 {tfirst+15.1n} {vdd})
rrelease release_source release 1k

* release flop, buffer and wire
xflop ref release vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
xdriver flop_q vss vss vdd vdd rst_wire sky130_fd_sc_hd__buf_2
cw_rst rst_wire vss 20f
vmeter rst_wire rst_n 0

xdivider clk rst_n d8 out outb vdd vss div32

* detector inputs and the counter clock pin, as in div_tb
xloadp out vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xloadn outb vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xloadd d8 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22

.options method=trap
.control
let supply = @vsupply[dc]
let half = supply/2
let frequency = 3.2e9
let phases = 16
let halvings = 6
let first_cycles = 28
let period_cycles = 32
let delays = vector(phases)
let offsets = vector(phases + halvings)
let counts = vector(phases + halvings)
let lower = -1
let upper = -1
let middle = 0
let delay_min = 1e6
let delay_max = -1e6
let failures = 0
let cin_ff = -1
let tout = vector(2)
let wrap = vector(2)
let ripple = vector(2)

* a grid over one input cycle, then halvings at the phase where the first edge moves a cycle
let k = 0
while k < phases + halvings
  if k < phases
    let shift = k/(phases*frequency)
  else
    if k = phases
      let lower = (phases - 1)/(phases*frequency)
      let upper = 1/frequency
      let middle = (delays[phases-1] + delays[0])/2
      let j = 0
      while j < phases - 1
        if delays[j+1] > delays[j] + 0.5e12/frequency
          let lower = j/(phases*frequency)
          let upper = (j + 1)/(phases*frequency)
          let middle = (delays[j] + delays[j+1])/2
        end
        let j = j + 1
      end
    end
    let shift = (lower + upper)/2
  end
  alterparam shift = $&shift
  reset
  tran 6.25p 55n 0 6.25p

  let tref = -1
  let trst = -1
  let tclk = -1
  let t1 = -1
  let t2 = -1
  let q1a = -1
  let q1c = -1
  meas tran tref when v(ref)=$&half rise=1 td=20n
  meas tran trst when v(rst_n)=$&half rise=1 td=$&tref
  meas tran tclk when v(clk)=$&half rise=1 td=$&trst
  meas tran t1 when v(out)=$&half rise=1 td=$&trst
  meas tran t2 when v(out)=$&half rise=2 td=$&trst
  meas tran q1a when v(xdivider.q1)=$&half cross=1 td=$&trst
  meas tran q1c when v(xdivider.q1)=$&half cross=33 td=$&trst

  * reset state 27, every q high but d8
  let theld = tref - 9n
  let q1held = -1
  let q2held = -1
  let q4held = -1
  let outheld = -1
  let d8held = 99
  meas tran q1held min v(xdivider.q1) from=$&theld to=$&tref
  meas tran q2held min v(xdivider.q2) from=$&theld to=$&tref
  meas tran q4held min v(xdivider.q4) from=$&theld to=$&tref
  meas tran outheld min v(out) from=$&theld to=$&tref
  meas tran d8held max v(d8) from=$&theld to=$&tref
  let held = (q1held gt 0.9*supply) & (q2held gt 0.9*supply) & (q4held gt 0.9*supply)
  let held = held & (outheld gt 0.9*supply) & (d8held lt 0.1*supply)

  * Trace each out edge back through q5, q4, d8, q2 and q1 to the clk edge that wrapped the
  * counter, taking at each stage the last rise of its clock before its own rise. The count runs
  * in clk edges from the first clk rise after the release, because q1 can make a runt or lose
  * an edge when the release meets a clk edge.
  let traced = 1
  let tout[0] = t1
  let tout[1] = t2
  let e = 0
  while e < 2
    let tcause = tout[e]
    foreach node xdivider.q5 xdivider.q4 d8 xdivider.q2 xdivider.q1 clk
      let window = v($node)*(time lt tcause)
      let tstage = -1
      meas tran tstage when window=$&half rise=last
      if tstage < trst
        let traced = 0
      end
      let tcause = tstage
    end
    let wrap[e] = tcause
    let ripple[e] = (tout[e] - tcause)*1e12
    unlet window
    let e = e + 1
  end

  let shift_ps = shift*1e12
  let delay_ps = 0
  let counts[k] = 0
  if tref < 0 | trst < 0 | tclk < 0 | t1 < 0 | t2 < 0 | q1a < 0 | q1c < 0 | traced = 0
    echo phase $&shift_ps ps measure failed
    let failures = failures + 1
  else
    let delay_ps = (t1 - tref)*1e12
    let next_ps = delay_ps - 10e3
    let release_ps = (trst - tref)*1e12
    let offset_ps = (tclk - trst)*1e12
    let late_ps = (q1a + 32/frequency - q1c)*1e12
    let edges_first = 1 + floor((wrap[0] - tclk)*frequency + 0.5)
    let edges_second = floor((wrap[1] - wrap[0])*frequency + 0.5)
    let period_second = (t2 - t1)*frequency
    let ripple_ps = ripple[0]
    let offsets[k] = offset_ps
    let counts[k] = edges_first

    * the first clk rise after the release counts only if stage 1 takes it
    let good = (edges_first eq first_cycles) | (edges_first eq first_cycles + 1)
    let good = good & (edges_second eq period_cycles) & (abs(period_second - period_cycles) lt 0.1)
    let good = good & (abs(ripple[1] - ripple[0]) lt 5) & held
    echo phase $&shift_ps ps release $&release_ps ps clk_after_release $&offset_ps ps first_out $&delay_ps ps after_next_ref $&next_ps ps clk_to_out $&ripple_ps ps first_toggle_late $&late_ps ps edges $&edges_first $&edges_second held $&held pass $&good
    if good
      if delay_ps < delay_min
        let delay_min = delay_ps
      end
      if delay_ps > delay_max
        let delay_max = delay_ps
      end
    else
      let failures = failures + 1
    end
  end

  if k < phases
    let delays[k] = delay_ps
  else
    if delay_ps < middle
      let lower = shift
    else
      let upper = shift
    end
  end

  * charge into the port over the release edge
  if k = 0 & trst > 0
    let charge = 0
    let tend = tref + 1.5n
    meas tran charge integ i(vmeter) from=$&tref to=$&tend
    let cin_ff = charge/supply*1e15
  end
  destroy all
  let k = k + 1
end

* A phase that counts one edge more must have its first clk rise sooner after the release than
* every phase that counts 28, so that the extra edge is the one stage 1 did not take.
let skipped_latest = -1
let taken_earliest = 1e6
let k = 0
while k < phases + halvings
  if counts[k] eq first_cycles + 1
    if offsets[k] > skipped_latest
      let skipped_latest = offsets[k]
    end
  end
  if counts[k] eq first_cycles
    if offsets[k] < taken_earliest
      let taken_earliest = offsets[k]
    end
  end
  let k = k + 1
end
if skipped_latest ge taken_earliest
  echo first count does not follow the release phase
  let failures = failures + 1
end

let reset_delay_min_ns = delay_min/1e3
let reset_delay_max_ns = delay_max/1e3
let reset_next_ref_min_ns = delay_min/1e3 - 10
let reset_next_ref_max_ns = delay_max/1e3 - 10
let reset_delay_spread_ps = delay_max - delay_min
let reset_skipped_latest_ps = skipped_latest
let reset_taken_earliest_ps = taken_earliest
echo reset_delay_min_ns = $&reset_delay_min_ns
echo reset_delay_max_ns = $&reset_delay_max_ns
echo reset_next_ref_min_ns = $&reset_next_ref_min_ns
echo reset_next_ref_max_ns = $&reset_next_ref_max_ns
echo reset_delay_spread_ps = $&reset_delay_spread_ps
echo reset_skipped_latest_ps = $&reset_skipped_latest_ps
echo reset_taken_earliest_ps = $&reset_taken_earliest_ps
echo reset_failures = $&failures
echo rst_n_cin_ff = $&cin_ff
rusage time

* a wrong count or a failed measure fails the run
if failures > 0
  quit 1
end
.endc
.end
