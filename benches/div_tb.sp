divider front end from the tank outputs to the detector inputs
.include header.spice
.include cells/div_buf.spice
.include cells/div2_tspc.spice
.include cells/div2_tspc_clear.spice
.include cells/div_out.spice
.include cells/div32.spice

.param fin=3.2e9
.param amplitude=0.5

vground vss 0 0
vsupply_buf vdd_buf 0 {vdd}
vsupply_div vdd_div 0 {vdd}

* tank stand-in, a mid-rail differential sine through 200 ohm a side
vtankp srcp 0 dc {vdd/2} sin({vdd/2} {amplitude} {fin})
vtankn srcn 0 dc {vdd/2} sin({vdd/2} {-amplitude} {fin})
rtankp srcp sensep 200
rtankn srcn inn 200
vsensep sensep inp 0

xbuffer inp inn clk vdd_buf vss div_buf
* Hold the reset for the first ns. With it released at the operating point, the dynamic nodes
* have no unique solution and the ff_cold operating point failed every stepping method.
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
rreset reset_source rst_n 1k

xdivider clk rst_n d8 out outb vdd_div vss div32

* detector inputs and the counter clock pin, as kit MIM of about 3 fF
xloadp out vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xloadn outb vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xloadd d8 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22

.options method=trap
.control
let supply = @vsupply_buf[dc]
let frequency = 3.2e9
let omega = 2*pi*frequency
let periods = 2

let amplitudes = vector(2)
let amplitudes[0] = 0.5
let amplitudes[1] = 0.8
let k = 0
while k < 2
  let a = amplitudes[k]
  if k = 0
    set tag = lo
  else
    set tag = hi
  end
  alterparam amplitude = $&a
  reset
  tran 6.25p 50n 0 6.25p

  * division, duty and skew after 18 ns of settling
  let tr1 = -1
  let tr3 = -1
  let tf1 = -1
  let tbf = -1
  let tbr = -1
  let d8a = -1
  let d8b = -1
  meas tran tr1 when v(out)=$&supply/2 rise=1 td=18n
  meas tran tr3 when v(out)=$&supply/2 rise=3 td=18n
  meas tran tf1 when v(out)=$&supply/2 fall=1 td=$&tr1
  let before_rise = tr1 - 0.5n
  let before_fall = tf1 - 0.5n
  meas tran tbf when v(outb)=$&supply/2 fall=1 td=$&before_rise
  meas tran tbr when v(outb)=$&supply/2 rise=1 td=$&before_fall
  meas tran d8a when v(d8)=$&supply/2 rise=1 td=$&tr1
  meas tran d8b when v(d8)=$&supply/2 rise=5 td=$&tr1
  if tr1 < 0 | tr3 < 0 | tf1 < 0 | tbf < 0 | tbr < 0 | d8a < 0 | d8b < 0
    echo div_measure_failed_$tag = 1
  else
    let ratio = (tr3-tr1)*frequency/periods
    let duty = 100*(tf1-tr1)/((tr3-tr1)/periods)
    let skew_rise = (tbf-tr1)*1e12
    let skew_fall = (tbr-tf1)*1e12
    let d8_period = (d8b-d8a)/4*1e9
    echo div_ratio_$tag = $&ratio
    echo div_out_duty_pct_$tag = $&duty
    echo div_skew_rise_ps_$tag = $&skew_rise
    echo div_skew_fall_ps_$tag = $&skew_fall
    echo div_d8_period_ns_$tag = $&d8_period

    * edges at the detector
    let trise = -1
    let tfall = -1
    meas tran trise trig v(out) val=$&supply*0.1 rise=1 td=$&before_rise targ v(out) val=$&supply*0.9 rise=1 td=$&before_rise
    meas tran tfall trig v(out) val=$&supply*0.9 fall=1 td=$&tr1 targ v(out) val=$&supply*0.1 fall=1 td=$&tr1
    let trise_ps = trise*1e12
    let tfall_ps = tfall*1e12
    echo div_out_rise_ps_$tag = $&trise_ps
    echo div_out_fall_ps_$tag = $&tfall_ps

    * buffer output swing and duty
    let clklow = 99
    let clkhigh = -99
    let cr1 = -1
    let cf1 = -1
    let cr2 = -1
    meas tran clklow min v(clk) from=$&tr1 to=$&tr3
    meas tran clkhigh max v(clk) from=$&tr1 to=$&tr3
    meas tran cr1 when v(clk)=$&supply/2 rise=1 td=$&tr1
    meas tran cf1 when v(clk)=$&supply/2 fall=1 td=$&cr1
    meas tran cr2 when v(clk)=$&supply/2 rise=2 td=$&tr1
    let clkduty = 100*(cf1-cr1)/(cr2-cr1)
    echo buf_out_low_v_$tag = $&clklow
    echo buf_out_high_v_$tag = $&clkhigh
    echo buf_out_duty_pct_$tag = $&clkduty

    * supply currents over whole output periods
    let ibuf = 0
    let idiv = 0
    meas tran ibuf avg i(vsupply_buf) from=$&tr1 to=$&tr3
    meas tran idiv avg i(vsupply_div) from=$&tr1 to=$&tr3
    let ibuf_ma = -ibuf*1e3
    let idiv_ma = -idiv*1e3
    echo buf_current_ma_$tag = $&ibuf_ma
    echo div_current_ma_$tag = $&idiv_ma

    * large-signal input admittance of one side, fundamental over whole cycles
    let phase = omega*time
    let current_cos = i(vsensep)*cos(phase)
    let current_sin = i(vsensep)*sin(phase)
    let voltage_cos = v(inp)*cos(phase)
    let voltage_sin = v(inp)*sin(phase)
    let ici = 0
    let isi = 0
    let vci = 0
    let vsi = 0
    let tend = tr1 + 64/frequency
    meas tran ici integ current_cos from=$&tr1 to=$&tend
    meas tran isi integ current_sin from=$&tr1 to=$&tend
    meas tran vci integ voltage_cos from=$&tr1 to=$&tend
    meas tran vsi integ voltage_sin from=$&tr1 to=$&tend
    let vsquare = vci^2 + vsi^2
    let cin_ff = (ici*vsi - isi*vci)/vsquare/omega*1e15
    let rin_kohm = vsquare/(ici*vci + isi*vsi)/1e3
    echo buf_cin_ff_$tag = $&cin_ff
    echo buf_rin_kohm_$tag = $&rin_kohm
  end
  destroy all
  let k = k + 1
end
.endc
.end
