clk_buf with a still and a growing tank, the enable low and high, into the 200 fF ADC load
.include header.spice
.include cells/clk_buf.spice

.param amp=0.65 amp_start=0.65 growth=10n cm=0 rsource=200 en_start=1 en_time=1 en_end=1 tank_stop=1
.param freq=3.2e9

vsup vdd 0 {vdd}
vgnd vss 0 0

* tank stand-in, its amplitude growing from amp_start by e every growth up to amp, still from tank_stop
bsrcp srcp 0 v={(cm > 0 ? cm : vdd/2) + (time < tank_stop ? 1 : 0)*min(amp, amp_start*exp(time/growth))*sin(2*pi*freq*time)}
bsrcn srcn 0 v={(cm > 0 ? cm : vdd/2) - (time < tank_stop ? 1 : 0)*min(amp, amp_start*exp(time/growth))*sin(2*pi*freq*time)}
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}

* enable from the sequencer
ven enin 0 pwl(0 {en_start*vdd} {en_time} {en_start*vdd} {en_time+100p} {en_end*vdd})
ren enin en 1k

xdut inp inn en out vdd vss clk_buf

* sampling-switch load
xload out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.options method=trap
.save v(out) v(vdd) i(vsup)

.control
* per case: amplitude, start amplitude, common mode (0 for vdd/2), source resistance, enable at
* the start, enable edge, stop, start of the measured window, enable after the edge, tank stop,
* step
compose amps values 0 0 0 0 0.65 0.65 0.65 0.65 0.65 0.5 0.4 0.3
compose starts values 0 0 0 0 3e-3 0.65 0.65 0.65 0.65 0.5 0.4 0.3
compose cms values 0 0 1.1 0 0 0 0 0 0 0 0 0
compose sources values 200 200 300 200 200 200 200 200 200 200 200 200
compose enables values 0 1 1 0 1 0 1 1 1 1 1 1
compose rises values 1 1 1 100e-9 1 100e-9 1 1 150e-9 1 1 1
compose stops values 400e-9 400e-9 400e-9 400e-9 250e-9 350e-9 200e-9 300e-9 300e-9 200e-9 200e-9 200e-9
compose windows values 50e-9 50e-9 50e-9 150e-9 200e-9 300e-9 150e-9 200e-9 160e-9 150e-9 150e-9 150e-9
compose ends values 1 1 1 1 1 1 1 1 0 1 1 1
compose halts values 1 1 1 1 1 1 1 150e-9 1 1 1 1
compose steps values 20e-12 20e-12 20e-12 20e-12 5e-12 5e-12 5e-12 5e-12 5e-12 5e-12 5e-12 5e-12
let index = 0

foreach name still_off still_on still_tank still_enable growing enable_running nominal tank_stop enable_falling swing_0p5 swing_0p4 swing_0p3
  let a = amps[index]
  let a0 = starts[index]
  let c = cms[index]
  let r = sources[index]
  let e = enables[index]
  let t = rises[index]
  let h = halts[index]
  let f = ends[index]
  alterparam amp = $&a
  alterparam amp_start = $&a0
  alterparam cm = $&c
  alterparam rsource = $&r
  alterparam en_start = $&e
  alterparam en_time = $&t
  alterparam en_end = $&f
  alterparam tank_stop = $&h
  reset
  let stop = stops[index]
  let step = steps[index]
  let from = windows[index]
  tran $&step $&stop 0 $&step

  let supply = v(vdd)[0]
  meas tran supply_current avg i(vsup) from=$&from to=$&stop
  let current_ma_{$name} = -1000 * supply_current
  print current_ma_{$name}
  set file = clk_buf_start_{$name}.txt
  wrdata $file v(out)
  shell python3 benches/duty.py $file --vdd $&supply --activity $&from $&stop --name $name

  if a > 0
    if h >= 1
      if f > 0
        shell python3 benches/duty.py $file --vdd $&supply --settle $&from --name $name
      end
    end
  end

  * the tank before the enable rises, and the first edge after it
  if t < 1
    if e < f
      let early = t - 10n
      shell python3 benches/duty.py $file --vdd $&supply --activity 10e-9 $&early --name {$name}_disabled
      if a > 0
        let half = supply / 2
        meas tran first_edge when v(out)=$&half rise=1 td=$&t
        let release_ns_{$name} = 1e9 * (first_edge - t)
        print release_ns_{$name}
      end
    end
  end

  * the last output edge after the tank stops or the enable falls
  if h < 1
    let half = supply / 2
    meas tran last_edge when v(out)=$&half fall=last
    let last_edge_ns_{$name} = 1e9 * (last_edge - h)
    print last_edge_ns_{$name}
  end
  if t < 1
    if e > f
      let half = supply / 2
      meas tran last_edge when v(out)=$&half fall=last
      let last_edge_ns_{$name} = 1e9 * (last_edge - t)
      print last_edge_ns_{$name}
    end
  end

  * the first rising edge of a growing tank and the amplitude a side at that time
  if a0 < a
    let half = supply / 2
    meas tran onset when v(out)=$&half rise=1
    let onset_ns_{$name} = 1e9 * onset
    let onset_mv_{$name} = 1000 * a0 * exp(onset / 10n)
    if onset_mv_{$name} > 1000 * a
      let onset_mv_{$name} = 1000 * a
    end
    print onset_ns_{$name} onset_mv_{$name}
  end

  let index = index + 1
end

.endc

.end
