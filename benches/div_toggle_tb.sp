first divider stage toggle frequency
.include header.spice
.include cells/div_buf.spice
.include cells/div2_tspc.spice

.param fin=3.2e9
.param tedge=30p

vsupply vdd 0 {vdd}
vground vss 0 0

* reset held only through the operating point, as in div_tb
vreset reset_source 0 pwl(0 0 50p 0 100p {vdd})
rreset reset_source rst_n 1k

* rail-to-rail clock with real edges through a 50 ohm source
vclock src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rsource src clk 50

xfirst clk rst_n q1 qb1 vdd vss div2_tspc
xsecond q1 rst_n q2 qb2 vdd vss div2_tspc

* the same stage behind div_buf, from a 0.5 V peak tank stand-in through 200 ohm a side
vtankp tankp 0 sin({vdd/2} 0.5 {fin})
vtankn tankn 0 sin({vdd/2} -0.5 {fin})
rtankp tankp inp 200
rtankn tankn inn 200
xbuffer inp inn bclk vdd vss div_buf
xbuffered bclk rst_n b1 bb1 vdd vss div2_tspc
xbufferedload b1 rst_n b2 bb2 vdd vss div2_tspc

* wire estimates as in div32
cwire_clk clk vss 4f
cwire_q1 q1 vss 3f
cwire_bclk bclk vss 4f
cwire_b1 b1 vss 3f

.options method=trap
.control
let frequencies = vector(14)
let frequencies[0] = 0.2e9
let n = 1
while n < 14
  let frequencies[n] = 2.75e9 + 0.25e9*n
  let n = n + 1
end
let supply = @vsupply[dc]
let fmax_stage = 0
let fmax_buffered = 0
let broken_stage = 0
let broken_buffered = 0
let low_stage = 0
let low_buffered = 0

let k = 0
while k < length(frequencies)
  let f = frequencies[k]
  alterparam fin = $&f
  reset
  let tstep = 1/(50*f)
  let tstop = 40/f
  tran $&tstep $&tstop 0 $&tstep

  * q1 from the pulse drive, b1 from div_buf
  let good_stage = 0
  let good_buffered = 0
  foreach node q1 b1
    let above = v($node) gt supply/2
    let points = length(above)
    let rises = mean((above[1,points-1] - above[0,points-2]) gt 0.5)*(points-1)
    let ta = -1
    let tb = -1
    let ratio = 0
    let vlow = 99
    let vhigh = -99

    * a missing edge fails meas, so count the crossings first
    if rises ge 14
      meas tran ta when v($node)=$&supply/2 rise=4
      meas tran tb when v($node)=$&supply/2 rise=14
    end
    if ta > 0 & tb > ta
      let ratio = (tb-ta)*f/10
      meas tran vlow min v($node) from=$&ta to=$&tb
      meas tran vhigh max v($node) from=$&ta to=$&tb
    end
    let good = 0
    if abs(ratio-2) < 0.01 & vlow < 0.1*supply & vhigh > 0.9*supply
      let good = 1
    end
    let fghz = f/1e9
    echo step $node $&fghz GHz ratio $&ratio low $&vlow high $&vhigh pass $&good
    if $node eq q1
      let good_stage = good
    else
      let good_buffered = good
    end
  end

  if k = 0
    let low_stage = good_stage
    let low_buffered = good_buffered
  else
    if good_stage & broken_stage = 0
      let fmax_stage = f
    else
      let broken_stage = 1
    end
    if good_buffered & broken_buffered = 0
      let fmax_buffered = f
    else
      let broken_buffered = 1
    end
  end
  destroy all
  let k = k + 1
end

let toggle_fmax_ghz = fmax_stage/1e9
let toggle_buffered_fmax_ghz = fmax_buffered/1e9
echo toggle_fmax_ghz = $&toggle_fmax_ghz
echo toggle_buffered_fmax_ghz = $&toggle_buffered_fmax_ghz
echo toggle_low_ok = $&low_stage
echo toggle_buffered_low_ok = $&low_buffered
.endc
.end
