clk_buf into the 200 fF ADC load, driven by a tank-like differential sine
.include header.spice
.include cells/clk_buf.spice

.param freq=3.2e9
.param amp=0.65

vsup vdd 0 {vdd}
vgnd vss 0 0

* tank stand-in
vsrcp srcp 0 sin({vdd/2} {amp} {freq} 0 0 0)
vsrcn srcn 0 sin({vdd/2} {amp} {freq} 0 0 180)
rsrcp srcp inp 200
rsrcn srcn inn 200

xdut inp inn vdd out vdd vss clk_buf

* sampling-switch load
xload out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.options method=trap
.save v(out) v(vdd) i(vsup)

.control
let freqs = vector(5)
let amps = vector(5)
let freqs[0] = 3.2e9
let amps[0] = 0.65
let freqs[1] = 2.9e9
let amps[1] = 0.65
let freqs[2] = 3.5e9
let amps[2] = 0.65
let freqs[3] = 3.2e9
let amps[3] = 0.5
let freqs[4] = 3.2e9
let amps[4] = 0.8
let index = 0

* the duty loop settles in about 100 ns, so 120 ns pass before 16 ns (51 cycles) are measured
foreach name nominal f2p9 f3p5 a0p5 a0p8
  let f = freqs[index]
  let a = amps[index]
  alterparam freq = $&f
  alterparam amp = $&a
  reset
  tran 5p 136n 0 5p
  let supply = v(vdd)[0]
  let low = 0.2 * supply
  let high = 0.8 * supply

  meas tran rise_start when v(out)=$&low rise=1 td=120n
  meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
  meas tran fall_start when v(out)=$&high fall=1 td=120n
  meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
  meas tran supply_current avg i(vsup) from=120n to=136n
  let rise_ps_{$name} = 1e12 * (rise_end - rise_start)
  let fall_ps_{$name} = 1e12 * (fall_end - fall_start)
  let current_ma_{$name} = -1000 * supply_current
  print rise_ps_{$name} fall_ps_{$name} current_ma_{$name}

  set file = clk_buf_out_{$name}.txt
  wrdata $file v(out)
  shell python3 benches/duty.py $file --vdd $&supply --settle 120e-9 --name $name
  let index = index + 1
end

.endc

.end
