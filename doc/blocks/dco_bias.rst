DCO bias
========

``dco_bias`` (``cells/dco_bias.spice``) sets the DCO's tail current and the vcm level behind the
tank's plates. A threshold-referenced loop makes a current of about 11.4 µA that follows neither
vdd nor temperature to first order. A pfet copy of it feeds the tail's mirror diode, whose gate
voltage reaches the tail gate (nbias) through an RC filter. A one-shot started by en shorts the
filter resistor for the first 1.6 to 3.0 µs, so nbias is charged in under a microsecond. A second
copy of the reference current through an lvt diode into a res_high_po resistor sets the vcm
level, and an lvt source follower drives vcm at that level with a few hundred ohms. With en low
the loop, the diode and the one-shot are held off and the core's clamp pulls nbias to ground.
xmoffvcm then pulls vcm to ground.

Every figure on this page comes from schematic simulations in ngspice with the kit's models.
``benches/dco_bias_tb.sp`` loads the bias with the core's side of nbias (the tail, 726 µm by
0.5 µm with its drain held at 0.44 V, its mean in oscillation, the core's clamp and enable
inverter) and with the real ``dco_fine_bank`` on vcm, its tank nodes held at 1.1 V.
``benches/dco_bias_start_tb.sp`` starts the whole ``dco`` parent with the schematic core from en.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - nbias
     - out
     - tail gate of ``dco_core``, filtered, low while en is low
   * - vcm
     - out
     - bias of the coarse switch nodes and the fine bank's gates, about 0.95 V, no DC load
   * - en
     - in
     - enable, active high, from the sequencer's DCO enable
   * - vdd, vss
     - supply
     - 1.8 V ±5 %

Circuit
-------

::

                                        vdd
        ┌───────────┬───────────┬─────────┴──┬────────────┐
     xmpdiode     xmpref     xmpsense      xmpout      xmpvcmset     pfets, gates on pgate
        │           │           │            │            │
      pgate        ref        sense        diode       vcmgate
        │           │           │            │            │
     xmgain       xrref       xmref       xmdiode      xmvcmset     lvt diode, bulk on vcmset
   (gate sense)  (to vss)   (gate ref)   (gate diode)     │
        │                                              vcmset
     xrgain (to vss)                                      │
                                                        xrvcm (to vss)

   xcmiller            sense to ref
   diode to nbias      xrfilt, with xmfast across it (gate fast, from the one-shot)
   nbias to vss        xcfilta, xcfiltb and the tail's gate in the core
   start-up            xmstpu and xmstsense (gate ref) make start, xmstart (gate start) pulls pgate down
   vcm follower        xmvcm (lvt, drain vdd, gate vcmgate, bulk vcm), xmvcmsink (gate nbias) to vss
   decoupling          xcvcmgatea and xcvcmgateb on vcmgate, xcvcma to xcvcmd on vcm

Reference loop. xmpref drives its current into xrref, so ref is I·R. xmref (gate on ref) must
sink the same current from xmpsense. If it sinks less, sense rises, xmgain pulls pgate down and
the current grows, so the loop settles where the resistor's current equals xmref's drain
current at a gate voltage of I·R. Because xmpref and xmpsense have their drains near 1 V, their
channel-length modulation cancels and the current does not follow vdd. xrgain limits the loop's
current to about three times its value, because it drops 0.43 V in operation. Without it the
loop latched at 15 to 35 mA of tail current in ``.op`` at some corners, with xmpref in triode
near vdd. xcmiller (0.5 pF between sense and ref) is the loop's dominant pole. Without it the
loop oscillated.

Temperature. xrref is res_high_po, whose body the kit gives a tc1 of 0.514e-3 /K. xmref runs at
about 28 µA per square, above its zero-tc density, where its gate voltage rises at about the
resistor's rate, so the current is nearly flat from -40 to 125 °C.

Start-up. xmstpu (a 0.42 µm by 8 µm pfet, 1.4 µA) pulls start high while ref is low, and
xmstart (0.42 µm by 8 µm) then pulls pgate down, which starts the loop from its zero-current
state. Once ref reaches about a threshold, xmstsense holds start near ground (2 to 5 mV in
operation).

Tail reference and filter. xmpout (12 times xmpref) feeds xmdiode, which has the tail's length
and 1/36.3 of its width. xrfilt (2.3 MΩ) and about 15 pF (xcfilta and xcfiltb, 12.6 pF of MIM
plates of 56 µm on m3 and m4 stacked, and the tail's own gate) filter the diode's voltage onto
nbias with a time constant of about 35 µs. The capacitance is the one that the filter
resistor's noise in ``.noise`` implies, and R·C² is then 5.2e-16 Ω·F² at 27 °C and 5.5e-16 at
125 °C.

Fast charge. The one-shot compares en with a copy delayed by xrdelay (res_xhigh_po, 2.5 MΩ) and
xcdelay (1.8 pF MIM), and xmfast shorts xrfilt while en is high and the delayed copy is still low.
xmdelayrst empties xcdelay while en is low, so the one-shot rearms at once. A start with en tied
to a rising supply gives no pulse. The bias still starts, but nbias then charges through xrfilt
with its 35 µs time constant.

vcm. xmpvcmset (a copy of xmpref) drives 11.4 µA through the lvt diode xmvcmset into xrvcm
(res_high_po, about 85 kΩ), so vcmset is a fixed multiple of xmref's gate voltage. The follower
xmvcm has 12 times the diode's width and carries 12 times its current, which xmvcmsink (a copy
of the tail diode, gate on nbias) sinks, so vcm equals vcmset to within 5 mV. Both lvt devices
have their bulk on their source, in a p-well of their own inside deep n-well. With the bulk on
vss the diode sat 0.69 V above vcmset at ss_hot, which left xmpvcmset no headroom at 1.71 V. In
weak inversion at 32 µm the diode needs 0.45 V at ss_hot, and xmpvcmset keeps 0.29 V.

The follower only sources current. A kick that pulls vcm up is taken out by the 137 µA of
xmvcmsink, and with en low the sink turns off with nbias. Stacked MIM of 40 µm on vcmgate
(xcvcmgatea, xcvcmgateb) filters the noise of xrvcm and of xmpvcmset. vcm itself carries the two
nfet gates of the first design (about 8 pF) and 40 µm of stacked MIM (xcvcmc, xcvcmd), which set
its impedance at 2f0.

Because vcmgate sits about 0.45 V above vcm, xmpvcmset runs with 0.29 to 0.47 V across it, and
the loop no longer cancels its output conductance as it does for xmpref. vcm therefore moves by
0.5 to 0.9 mV per 10 mV of vdd. With the 16 MHz/V by which the frequency followed vcm at code 0
(start record below, ss_hot), that is about 15 kHz per 10 mV at worst (estimate), against about
39 kHz per 10 mV from the tail current's own pushing at ss_hot (0.55 µA at -71 kHz/µA).

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - xrref
     - res_high_po 0.35 µm by 92 µm
     - 92.7 kΩ, sets 11.4 µA at 1.058 V (tt)
   * - xmref
     - nfet 1.6 µm by 4 µm
     - near-zero temperature slope of the tail current (4.67, 4.75, 4.69 mA at tt)
   * - xmpref, xmpsense, xmpdiode
     - pfet 20 µm by 0.5 µm
     - short length for headroom at 1.71 V, where a long pfet needs 1.1 to 1.3 V of Vsg
   * - xmgain, xrgain
     - nfet 10 µm by 1 µm, res_high_po 0.35 µm by 36 µm
     - loop gain, and the loop current limited to about 3 times
   * - xcmiller
     - MIM 16 µm by 16 µm
     - dominant pole of the loop
   * - xmpout, xmdiode
     - pfet 240 µm by 0.5 µm, nfet 20 µm by 0.5 µm
     - 137 µA into the diode, tail 36.3 times the diode
   * - xrfilt
     - res_high_po 0.35 µm by 2306 µm
     - 2.3 MΩ of a resistor whose noise the simulator models
   * - xcfilta, xcfiltb
     - MIM m3 and m4, 56 µm by 56 µm, stacked
     - 12.6 pF without leakage, tail current noise from the bias 49 pA/√Hz at 1 MHz (tt)
   * - xmfast
     - nfet 2 µm by 0.15 µm
     - nbias within 0.2 mV 0.82 µs after en at ss_hot, where 0.42 µm left it 0.44 mV short
   * - xrdelay, xcdelay
     - res_xhigh_po 0.35 µm by 340 µm, MIM 30 µm by 30 µm
     - pulse of 1.6 µs (ff_cold) to 3.0 µs (ss_hot)
   * - xmpvcmset, xrvcm
     - pfet 20 µm by 0.5 µm, res_high_po 0.35 µm by 87 µm
     - vcm 0.955 V at tt
   * - xmvcmset
     - nfet_01v8_lvt 32 µm by 0.5 µm, bulk on source
     - weak inversion, 0.45 V at ss_hot, so xmpvcmset keeps 0.29 V at 1.71 V
   * - xmvcm, xmvcmsink
     - nfet_01v8_lvt 384 µm by 0.5 µm, bulk on source, nfet 20 µm by 0.5 µm
     - 12 times the replica at 137 µA, 357 Ω at 1 MHz (tt)
   * - xcvcmgatea, xcvcmgateb
     - MIM m3 and m4, 40 µm by 40 µm, stacked
     - vcm noise 69 nV/√Hz at 1 MHz (tt)
   * - xcvcmc, xcvcmd
     - MIM m3 and m4, 40 µm by 40 µm, stacked
     - 3.4 Ω at 6.4 GHz (tt)
   * - xcvcma, xcvcmb
     - nfet 50 µm by 10 µm each
     - low-frequency decoupling, gates at least 0.34 V above threshold

Resistors of the kit
--------------------

The coefficients below are those of the kit's model files
(``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice`` and the
``parameters_res_*.spice`` files). The last column is what ngspice applies, measured on a single
resistor at -40, 27 and 125 °C.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Sheet, nominal / high / low (Ω/sq)
     - Body tc1, tc2, tnom
     - In ngspice
   * - res_high_po
     - 325 / 370 / 277, heads 345.8 Ω·µm without tc
     - 0.514e-3 /K, 1.22e-6 /K², 30 °C
     - applied: 13.00, 13.37, 14.18 kΩ (1 µm by 40 µm), thermal noise modelled
   * - res_xhigh_po
     - 2000 / 2300 / 1700
     - -1.47e-3 - 5e-7·Rsheet (-2.47e-3 at 2 kΩ/sq) /K, 2.7e-6 /K², 25 °C, heads -4.3e-4 /K
     - body tc not applied: 42.39, 42.40, 42.37 kΩ (1 µm by 20 µm), body without noise
   * - res_generic_po
     - 48.2
     - 0.892e-3 /K, 0.84e-6 /K²
     - not used

The body of res_xhigh_po is an expression of its own voltages, and ngspice neither applies the
model's temperature coefficient to it nor gives it thermal noise. It is therefore used only in
the one-shot's delay, where neither matters. In silicon its negative coefficient would shorten
the pulse at 125 °C by about a fifth.

Results
-------

``benches/dco_bias_tb.sp`` at commit 1688015, schematic, about 35 s of CPU a corner. The tail
drain is held at 0.44 V. The tail rows are those of commit 13800ce, which the vcm follower left
unchanged to the last digit shown. The temperature rows keep the corner's process, supply and resistor
corner. The first bias (cells of commit 2490716) was measured on the same fixture.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tail current (mA)
     - 4.747
     - 4.274
     - 5.279
   * - tail current at -40 / 27 / 125 °C (mA)
     - 4.673 / 4.747 / 4.694
     - 4.302 / 4.351 / 4.274
     - 5.279 / 5.401 / 5.396
   * - first bias at -40 / 27 / 125 °C (mA)
     - 4.688 / 4.700 / 4.603
     - 3.778 / 3.810 / 3.756
     - 5.906 / 5.889 / 5.731
   * - tail current change per +10 mV of vdd (µA)
     - -0.30
     - -0.55
     - -0.17
   * - first bias, tail current change per +10 mV of vdd (µA)
     - +43.6
     - +36.3
     - +52.0
   * - nbias (V), change per +10 mV (µV)
     - 0.7700, -6.0
     - 0.7479, -13.5
     - 0.7870, -2.6
   * - vcm (V), change per +10 mV (µV)
     - 0.955, +649
     - 0.985, +929
     - 0.928, +517
   * - vcm at -40 / 27 / 125 °C (V)
     - 0.919 / 0.955 / 0.998
     - 0.914 / 0.947 / 0.985
     - 0.928 / 0.971 / 1.025
   * - vcm output impedance at 1 MHz and 6.4 GHz (Ω)
     - 357, 3.4
     - 488, 3.1
     - 279, 3.8
   * - vcm kick from fine bit 6 rising (mV), time to within 1 mV (ns)
     - -1.70, 9.6
     - -1.62, 11.0
     - -1.85, 8.1
   * - vcm ripple peak to peak, tank ±0.6 V at 3.2 GHz (mV)
     - 0.07
     - 0.10
     - 0.05
   * - supply current of the bias (µA)
     - 322
     - 287
     - 363
   * - tail gm (mS)
     - 54.2
     - 42.3
     - 68.3
   * - tail current noise at 1 MHz, all (pA/√Hz)
     - 146
     - 119
     - 178
   * - of which the bias, and the filter resistor alone (pA/√Hz)
     - 49, 49
     - 37, 37
     - 65, 64
   * - of which the tail transistor itself (pA/√Hz)
     - 138
     - 113
     - 166
   * - tail current noise at 100 kHz, all and the bias (pA/√Hz)
     - 609, 500
     - 468, 378
     - 787, 663
   * - vcm noise at 1 MHz (nV/√Hz)
     - 69
     - 67
     - 75
   * - fast-charge pulse (µs)
     - 2.23
     - 3.03
     - 1.61
   * - en to nbias within 0.2 mV of its final value (µs)
     - 0.41
     - 0.94
     - 0.24
   * - nbias 4 µs after en, from its final value (µV)
     - -66
     - +48
     - -80

The kick and ripple rows come from a third bias with en high from the operating point and its
own ``dco_fine_bank``, whose bit 6 rises at 20 ns (code 128 to 192) while its tank nodes are
held at 1.1 V. From 50 ns the tank nodes swing ±0.6 V at 3.2 GHz in antiphase. The
resistor-loaded vcm of commit 13800ce, on this deck at ff_cold, fell by 41.5 mV at the same step, was still
24.6 mV low 25 to 30 ns later, and carried 4.7 mV peak to peak under the swinging tank.

The bias part of the noise is the total less the tail transistor's own contribution in the same
``.noise`` run. With the -71 kHz/µA that the ``blocks`` bench measured at tt on the placeholder
bias (``doc/failures/blocks_tail_noise_missing.md``), 49 pA/√Hz is about
-112 dBc/Hz at 1 MHz, and the tail transistor's own 138 pA/√Hz about -103 dBc/Hz (estimates).
The tail's own noise is mostly flicker and belongs to the core.

Against the first bias the tail current is -0.3 to +2.0 % at tt, +13.8 to +14.2 % on the ss
models at 1.71 V and -10.6 to -5.8 % on the ff models at 1.89 V. The first bias followed vdd,
which lowered its current at ss_hot and raised it at ff_cold, so the new current spreads less
over the corners. At ss_hot the extra 0.52 mA lies inside the 2 mA that the top of the range
allows there. At ff_cold the current is 0.63 mA below the first bias, which raises the top of
the range rather than lowering it.

Start with the DCO
------------------

``benches/dco_bias_start_tb.sp`` starts the ``dco`` parent with the schematic core at coarse code 0
(every switch off, so the nodes behind the plates swing the most) and mid fine code, with en
rising at 20 ns through 50 Ω. The run is 4 µs at a 5 ps step with ngspice's default tolerances
and took 855 s (ss_hot) and 907 s (ff_cold) of CPU. The figures are from the deck of commit
13800ce on the cell of commit ba0e7cb, which differs only in the junction areas of xcvcma and
xcvcmb. That cell drove vcm from a resistor, and these runs have not been
repeated with the follower.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - nbias within 1 % of its value at 2 µs, after en (ns)
     - 404
     - 178
   * - differential tank voltage first at 0.5 V, after en (ns)
     - 261
     - 140
   * - DCO supply current at 2 µs (mA)
     - 4.41
     - 5.53
   * - bit 5 switch node, highest voltage and swing at 2 µs (V)
     - 1.557, ±0.586
     - 1.558, ±0.727
   * - varactor gate, highest voltage and swing at 2 µs (V)
     - 1.508, ±0.538
     - 1.533, ±0.637

.. list-table:: 20 ns windows from the given time (en at 20 ns)
   :header-rows: 1

   * - Window (µs)
     - ss_hot nbias (V)
     - ss_hot vcm (V)
     - ss_hot frequency (GHz)
     - ff_cold nbias (V)
     - ff_cold vcm (V)
     - ff_cold frequency (GHz)
   * - 0.5
     - 0.74474
     - 0.7649
     - 3.58192
     - 0.78699
     - 0.8835
     - 3.61409
   * - 1.0
     - 0.74813
     - 0.8674
     - 3.58273
     - 0.78699
     - 0.8978
     - 3.61707
   * - 1.5
     - 0.74818
     - 0.9581
     - 3.58487
     - 0.78700
     - 0.9064
     - 3.61882
   * - 2.0
     - 0.74818
     - 0.9765
     - 3.58530
     - 0.78726
     - 0.9121
     - 3.61773
   * - 2.5
     - 0.74817
     - 0.9794
     - 3.58530
     - 0.78778
     - 0.9166
     - 3.61489
   * - 3.0
     - 0.74817
     - 0.9798
     - 3.58509
     - 0.78833
     - 0.9193
     - 3.61141
   * - 3.5
     - 0.74893
     - 0.9793
     - 3.58230
     - 0.78894
     - 0.9201
     - 3.60750
   * - 4.0
     - 0.74986
     - 0.9792
     - 3.57889
     - 0.78963
     - 0.9202
     - 3.60317

vcm charges the coarse bank's and the fine bank's bias nodes as well as its own decoupling, so
it settles more slowly in the DCO than on the testbench, in about 2 µs at ss_hot and 3 µs at
ff_cold. While it rises the frequency follows it by about 16 MHz/V at code 0 (ss_hot record).
Its remaining error at 2 µs (8 mV at ff_cold, about 0.13 MHz) is far below a coarse band, and it
has settled before the first band-search window ends.

Once the fast-charge switch opens (3.05 µs at ss_hot, 1.63 µs at ff_cold), nbias creeps up by
about 1.2 to 1.8 mV/µs in this run and the frequency falls with it. The same ff_cold run with a
relative tolerance of 1e-4 (1336 s of CPU) crept by 0.5 mV/µs. The creep is numerical. A node
held only by capacitors and a resistor carries no DC current from a periodic drain swing, and
on a tail alone, with its drain driven at 6.4 GHz with ±0.3 V and its gate behind the same
filter, the gate drifted as the table below shows. Gear integration gave the same drift as
trap, and a 2 ps step did not reduce it. The error in the tail's gate-drain charge is a small DC
current into a node whose only DC path is the 2.3 MΩ filter resistor. Transient benches that run
past the fast-charge pulse with this bias must tighten the tolerances and check nbias for
drift, or they will see a frequency drift that the circuit does not have. At tt about
1 mV on nbias is 54 µA of tail current, or -3.9 MHz at -71 kHz/µA.

.. list-table:: Drift of the tail gate behind the filter, drain at 0.45 V ±0.3 V and 6.4 GHz, ss_hot, 5 ps step
   :header-rows: 1

   * - Tolerances
     - Drift (mV/µs)
   * - default (reltol 1e-3)
     - 20
   * - reltol 1e-4
     - 1.8
   * - reltol 1e-5
     - 0.24
   * - reltol 1e-5, abstol 1e-15
     - 0.11
   * - reltol 1e-6
     - 0.045

With the DCO bench
------------------

``signoff sim signoff/pll.toml dco`` ran once a corner with this bias (cell of commit 13800ce), the
core extracted from the layout of commit 6ad6c3c and the fine bank as a schematic. This is not a
sign-off. The bench prints the tail current in oscillation and the frequency at band 32 over
temperature. The runs took 1198 s (tt) of ngspice CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lowest and highest frequency (GHz)
     - 2.865, 3.374
     - 2.811, 3.365
     - 2.900, 3.354
   * - band overlap (%)
     - 30.6
     - 42.4
     - 47.3
   * - largest fine step (kHz)
     - 131.6
     - 118.1
     - 183.8, above 150
   * - largest device voltage (V)
     - 1.865
     - 1.763
     - 1.965, above 1.95 (gate to bulk of the pair's xm2)
   * - tail current in oscillation at -40 / 27 / 125 °C (mA)
     - 4.459 / 4.647 / 4.753
     - 3.927 / 4.091 / 4.169
     - 5.223 / 5.450 / 5.618
   * - frequency at band 32 at -40 / 27 / 125 °C (GHz)
     - 3.1254 / 3.0899 / 3.0526
     - 3.1212 / 3.0906 / 3.0567
     - 3.1016 / 3.0651 / 3.0306

In oscillation the tail current rises by 6 to 8 % from -40 to 125 °C. On the testbench, where
the drain is held at 0.44 V, it stays within 1.6 % at tt, so the difference comes from the tail's
drain in oscillation and not from nbias. The two ff_cold misses are rows of the core and the fine
bank. The largest voltage is the tank's own swing on the pair's gate, and the fine step depends
on the varactors' operating point, which vcm sets (0.92 V at ff_cold).

With the vcm follower (commit 6314e45, core extracted from the layout of commit 6ad6c3c) the same
bench gave the figures below. The runs took 1227 s (tt) and 1243 s (ff_cold) of ngspice CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - lowest and highest frequency (GHz)
     - 2.864, 3.373
     - 2.900, 3.354
   * - band overlap (%)
     - 33.9
     - 48.2
   * - largest fine step (kHz)
     - 99.9
     - 103.7
   * - largest difference of a window's halves (kHz)
     - 4.9
     - 6.0
   * - fine LSB and proportional unit (kHz)
     - 63.5, 8.81
     - 57.3, 9.31
   * - largest device voltage (V)
     - 1.865
     - 1.965, above 1.95 (gate to bulk of the pair's xm2)
   * - tail current in oscillation at -40 / 27 / 125 °C (mA)
     - 4.459 / 4.648 / 4.753
     - 5.223 / 5.450 / 5.617

The fine step at ff_cold fell from 183.8 to 103.7 kHz and now meets its limit. The largest device
voltage is unchanged, because it is the tank's own swing on the pair
(``doc/failures/dco_pair_voltage_ff_cold.md``). ss_hot has not been run with the follower.
