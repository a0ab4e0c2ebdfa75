Drawn DCO core and coarse bank
==============================

``dco_core`` is the one drawn block: the cross-coupled pair, the tail with its eight
degeneration resistors, the clamp and the en inverter, the fixed MIM and the 6-bit coarse bank
with its switches, bias resistors and inverters. The coil stays a pi model in the ``dco`` parent,
outside the cell, and the fine bank and the bias stay schematics. ``layout/dco_core.py`` draws the
cell with klayout.db. It draws every device from the kit's layers, uses no generator library and
no router, and writes ``build/layout/dco_core.gds`` (``make layout``; the GDS is never committed).
DRC, LVS and the extraction come from ``signoff``: the kit's KLayout deck and Magic's full rules,
then Magic and Netgen. ``signoff/dco_core.toml`` is the block's configuration, of kind analog. It
includes the locked ``signoff/dco_core.limits.toml`` and holds the ``core`` bench and the layout
fault.

.. image:: ../img/dco_core_layout.png
   :width: 200
   :alt: dco_core as drawn, written by layout/dco_core.py --png

Floor plan
----------

The cell is 47.8 x 252.2 µm, or 12,057 µm² by the LVS figure ``dco_core.area_um2``. That misses
the 4,000 µm² stretch row ``core_area``, which gates nothing, and stands in ``signoff/pending``.
The tail alone, 1452 µm of width at L 2 µm, takes about 100 µm of the height. The tank's buses
end at the top of the NMOS pair, and the tail, its resistors, the clamp and the en inverter lie
above that end, so the buses never cross them. From the top:

.. list-table::
   :header-rows: 1

   * - Region
     - Drawn as
     - Schematic
   * - clamp and en inverter
     - at the right, over a p tap of their own, above the resistors' vss bar
     - clamp W 1; inverter 0.84 and 0.42
   * - degeneration resistors
     - two rows of four res_high_po, each 5.73 µm wide with a 5.1 µm body, lying along x under
       a met3 vss bar that joins both vss rails
     - ``xrdeg0`` to ``xrdeg7``, 5.73 x 5.1
   * - tail
     - 6 rows of 16 fingers, 15.125 µm, L 2. Each row has its own gate bar (nbias) above it and
       a p tap on vss under it and over the bar.
     - ``xmtaila`` and ``xmtailb``, W 726 each: 96 x 15.125 = 1452.0 µm
   * - NMOS pair
     - 2 rows of 64 fingers, 4.25 µm, in an isolated p-well on the tail, with p taps under and
       over the rows
     - W 272 a side: 128 x 4.25 = 272.0 µm
   * - PMOS pair
     - 4 rows of 64 fingers, 4.26 µm, in one n-well, with n-tap strips over and under the rows
     - W 545 a side: 128 x 4.26 = 545.3 µm
   * - coarse bits 5 to 0
     - one band each, 5 at the top. The switch row lies on the band's floor, with its two bias
       resistors beside it and the bit's inverter on the axis above it. The two plates lie
       above, and their bottom plates drop by via2 onto the switch's straps.
     - switch W 5.3 x 2^k; plates 3.41 to 19.42 µm
   * - fixed MIM
     - two 3.0 µm plates, cross-connected, at the bottom
     - ``wfix`` 3.0

Each switch has an odd number of fingers: 3 x 1.765, 5 x 2.12, 9 x 2.355, 17 x 2.495, 33 x 2.57
and 65 x 2.61 µm. With an odd count, sa is at one end and sb at the other, so the mirror image
of the row is the row itself with sa and sb exchanged. The bias resistors are res_high_po 0.35
µm wide, drawn as segments joined in li. Bits 0 to 3 have five flat segments of 8 µm; bit 4 has
three upright segments of 6.665 µm; bit 5 has one upright segment of 10 µm. LVS merges the
segments in series. Netgen matched every size within its 1 %. The drawn widths differ from the
schematic's by at most 0.1 % (bit 0's switch, 3 x 1.765 = 5.295 µm against 5.3 µm), and the NMOS
pair and the tail are exact.

Tail and isolated p-well
------------------------

The tail's columns alternate tsrc and tail. Each net has four met2 straps across every row,
which end on met3 lines 0.8 µm wide at both ends of the rows. The tail lines turn in at the
bottom of the tail to the pair's source lines. The tsrc lines go up to the resistors, and a
met3 trunk on the axis, with a via2 on every tsrc strap, takes tsrc up the middle as well. Rows
that share a gate bar would leave the diffusion beside the bar 15.5 µm from the nearest p tap,
over Magic's 15 µm (LU.2), so every row has its own bar and a tap on each side. The six bars'
met1 runs right to a met2 nbias line at x = 21.75 µm.

The eight resistors lie in two rows of four, their heads facing each other in columns of one
net: tsrc at both ends and on the axis, vss between. Every column is one stack of li, met1, met2
and met3, 2.08 µm wide or more, with mcon, via1 and via2 arrays over each head. The tsrc
columns reach the tsrc lines and the trunk. The vss columns rise into a met3 bar 2 µm high that
runs across the cell into both vss rails.

The NMOS pair's bulk is the tail. Its rows sit in a p-well isolated by deep n-well (GDS 64/18),
which reaches 1.2 µm beyond the p-well (nwell.6 asks 1.03 µm). An n-well ring covers the deep
n-well's edge from 1.2 µm inside to 0.4 µm outside (nwell.5a). The ring's lower side is the PMOS
pair's n-well itself, widened to the ring's width, so no separate n-well stands near the deep
n-well (nwell.7 asks 4.5 µm). An n-tap strip in the ring's upper side joins it to the vdd rails.
Inside the p-well, a p tap under the rows and one over them join the pair's met3 source lines,
so the p-well is the tail net.

Bias nets
---------

The tail's gate is the nbias port itself, with no pass switch between the bias and the tail.
The tail gate is the filtered node of the bias, and a series switch would add its own noise
there. The met2 nbias line at the right joins the six gate bars and climbs past the resistors to
the clamp's drain (W 1 µm, gate enb). The met1 of the top bar runs on to the right edge, where
nbias is labelled. The clamp pulls nbias low while en is low.

Each coarse bit's minimum inverter drives its cb line, and through the two bias resistors the
switch's nodes. Its pfet source is on vcm and its n-tap on vdd, so the nodes of an off switch
sit at vcm (about 0.95 V) instead of vdd. The p source has its own via1 and a met2 line to the
right, and the n-tap keeps its met1 line to the vdd rail. The vcm line is a met2 line at
x = 21.2 µm, between the clearance of bit 5's plate and the vias of the vss rail. It runs from
bit 0's inverter up to bit 5's, and leaves on met1 at the right edge between bit 0's supply
lines, where vcm is labelled. The extraction gives vcm 29.8 fF of wiring, 13.3 fF of it to vss
and 6.4 fF to vdd.

Symmetry
--------

The vertical axis of the cell is the tank's axis: outp is on the left half and outn on the right.

- **Pair rows.** The fingers run S gA DA gA S gB DB gB ... across the axis, where A is the
  side with drain outp and gate outn. Mirroring a row exchanges A and B, so the interdigitated
  pair is its own mirror image with the tank nets exchanged.
- **Gate bars.** A gates reach the bar on one side of the row and B gates the bar on the other.
  Alternate rows are flipped, so that neighbouring rows share a bar. An even number of rows
  leaves one net with both outer bars, beside the tap strips. The PMOS rows give the outer bars
  to outp (next to the vdd n-taps) and the NMOS rows give them to outn (next to the p-well's
  taps on tail), so each net has one such pair.
- **Coarse bits.** Each bit's plates and switch are mirror images about the axis, and so are
  its two resistors.
- **Fixed MIM.** The fixed plates are each other's image turned by 180 degrees. Each bottom
  plate crosses the axis as a met3 tongue to a via3 into the other net's bus. A p tap lies
  beside each tongue.
- **Isolated p-well.** The deep n-well, the n-well ring and the p-well's taps are symmetric
  about the axis.
- **Tank buses.** The tank nets run on two met4 buses, 2.3 µm wide, from 0.9 to 3.2 µm either
  side of the axis, from the fixed plates up to the top of the NMOS rows, 124.3 µm. Every top
  plate meets its bus at the plate's inner edge, and the pair rows' drain straps climb to the
  buses under them.
- **Not mirrored.** The tail, its resistors, the inverters, the clamp, the en inverter, the
  supply lines and the vcm line carry no tank signal and are not mirrored. The tail and its
  resistors lie above the buses' end. The vcm line, the nbias line and the clamp and en inverter
  lie on the right half, and the vcm line under the right-hand plates loads each sb node
  slightly more than its sa node. It adds 0.4 to 2.7 fF on sb1 to sb5, and bit 5's switch nodes
  carry 89.0 fF of wiring on sb5 against 85.3 fF on sa5.

Magic's extraction of this drawing (``make layout``, which runs ``signoff extract
layout/magic_extract.toml dco_core``) gives the two tank nets equal wiring capacitance within
0.2 %. The drawing of commit 6ad6c3c, with the single 726/0.5 µm tail between the bank and the
NMOS pair and 5.5 µm fixed plates, gave 347.5 fF on outp and 346.7 fF on outn in the same
extraction. The buses no longer cross the tail, and the fixed plates' met3 tongues are shorter.

.. list-table:: Wiring capacitance on the tank nets, extracted (fF)
   :header-rows: 1

   * - Other net
     - outp
     - outn
   * - vdd
     - 140.0
     - 129.2
   * - vss
     - 5.3
     - 4.7
   * - tail
     - 63.6
     - 75.7
   * - the other tank net
     - 60.4
     - 60.4
   * - own bottom plates (sa, sb), beyond the MIM devices
     - 70.1
     - 69.9
   * - other nets
     - 1.8
     - 1.9
   * - total
     - 341.2
     - 341.8

The NMOS rows' outer bars are outn's and lie beside the p-well's taps, now on tail rather than
vss, so outn's share to tail is the larger. The PMOS rows' outer bars are outp's and lie beside
the vdd n-taps, so outp's share to vdd is the larger.

Most of this capacitance lies in the pair rows. Each gate finger couples to the contacts of its
neighbouring source and drain columns. It is a real load that the schematic's 20 fF estimate
did not hold. It lowered the top of the range from 3.525 GHz (schematic) to 3.276 GHz at tt in
the first drawing. The fixed MIM was then cut from 7.6 to 5.5 µm plates, in the schematic and
the script together (``doc/failures/dco_core_extracted_range.md``). With the tail of 1452 µm at
L 2 µm, the schematic cut them again to 3.0 µm. The ``dco`` parent holds only the tank wiring
outside the cell (15 fF a side), the code lines and the bias lines.

Rules and checks
----------------

- ``signoff run signoff/dco_core.toml``: DRC with no error in the kit's KLayout deck and in
  Magic's full rules (density rules are run only on cells marked as finished tiles, and antenna
  rules are not run, as signoff notes), an LVS match, the extraction, and the spec rows.
- Every p diffusion lies within 15 µm of an n tap (LU.3), and every n diffusion within 15 µm
  of a p tap (LU.2).
- The deep n-well reaches 1.2 µm beyond its p-well (nwell.6), the n-well ring 0.4 µm beyond the
  deep n-well (nwell.5a), and no other n-well lies within 4.5 µm of it (nwell.7).
- Resistors stand at least 0.525 µm from n diffusion.
- Every capm is at least 1.34 µm from unrelated met3.
- Every port is labelled on metal in the top cell, as listed below.
- The extracted netlist is flat, with the schematic's port order
  (``outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss``).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - met4
     - the tank buses, at their upper end over the NMOS rows
   * - c0 to c5
     - met1
     - left edge, on each switch's lower gate bar
   * - nbias
     - met1
     - right edge, on the tail's top gate bar
   * - vcm
     - met1
     - right edge, in bit 0's band
   * - en
     - met1
     - right edge at the top, on the en inverter's gate bar
   * - vdd, vss
     - met3
     - the rails at both edges

The ``core`` bench
------------------

``benches/core.py`` holds the extracted core in the ``dco`` parent, with the fine bank and the
bias as schematics. It reads the top of the range with every coarse, fine and proportional bit
at 0, using the ``dco`` bench's own frequency reading. It then runs 60 ns at coarse code 32
with the fine bank at mid and reads the supply current in oscillation, as the maps' comparison
on the schematic read it (``dco_start_tb.sp``). The bench fails when the netlist it is given
holds the schematic of ``dco_core`` instead of its extraction.

The netlist that every bench simulates is Magic's extraction with its parallel fingers merged.
``make layout`` draws the cell, has ``signoff extract layout/magic_extract.toml dco_core`` write
Magic's netlist, and runs ``layout/merge_fingers.py`` on it. The merge turns fingers that share
their four nets, model, width and length into one instance of one finger's width with ``m``
and the kit's ``mult`` at the count, and keeps every resistor, MIM and wiring capacitor as Magic
wrote it. The 627 transistors become 26. The tail's 96 fingers become one device, which Netgen
matches against the schematic's two parallel halves. ``signoff`` matches the merged
netlist against the schematic and compares its capacitance with Magic's (the ``extracted`` key).
On the drawing before the vcm line, the ``core`` bench read 3.3987 GHz on it at tt in 24 s of
CPU, against 3.39874 GHz on Magic's own netlist (``doc/failures/dco_core_extracted_runtime.md``).

Every bench that holds the core (``dco``, ``blocks``, ``loop`` in ``signoff/pll.toml`` and
``loop_full`` in ``benches/loop.toml``) gets this netlist through the cell's ``layout`` and
``extracted`` keys. It checks with ``spice.require_extracted`` that the core's subcircuit
carries the extraction's wiring capacitors, and fails otherwise (review R3).

Results on the extraction
-------------------------

This drawing passed ``signoff run signoff/dco_core.toml`` at commit 230554b with the
documentation changes after it (SIGNOFF PASS). DRC found no error in either deck, LVS matched
61 devices and 13 ports, and LVS caught the layout fault. Every figure below is from the
``core`` bench in that run, a simulation of the extracted core in the ``dco`` parent, with the
fine bank and the bias as schematics and the tail's drain started at its mean in oscillation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``core_range_high`` (GHz, at least 3.28)
     - 3.458
     - 3.476
     - 3.386
   * - supply current in oscillation, code 32 (mA)
     - 5.09
     - 4.57
     - 5.80
   * - outp swing, code 32 (V peak to peak)
     - 1.43
     - 1.26
     - 1.58
   * - ngspice CPU (s)
     - 26
     - 26
     - 26

Before the bench started the tail's drain at its mean in oscillation, the same drawing read 5.98,
5.18 and 7.02 mA. Those runs started from the still tank's operating point, where the tail sits
in triode, and the kick of its gate charge onto the filtered nbias as the tank grew raised the
tail current (``doc/blocks/dco_bias.rst``).

The drawing of commit 6ad6c3c, with the 726/0.5 µm tail, its bias and 5.5 µm fixed plates, read
3.392, 3.417 and 3.334 GHz at tt, ss_hot and ff_cold in that commit's sign-off run. The schematic
changed the tail, its bias, the pair's bulk and the fixed plates at the same time as the
drawing, so the runs do not separate the drawing's share of the difference. The drawing's own
part that the extraction shows is the 6.3 fF less wiring on outp and 4.9 fF less on outn.

The ``dco`` bench on this drawing is in ``doc/blocks/dco_bench.rst`` (commit 230554b). On the
drawing of commit 6ad6c3c, ``signoff sim
signoff/pll.toml dco`` on a clone of that commit read a lowest frequency of 2.877, 2.842 and
2.886 GHz (at most 3.12), a band overlap of 31.90, 26.72 and 33.26 % (at least 25) and a largest
fine step of 148.5, 162.1 and 119.3 kHz (at most 150) at tt, ss_hot and ff_cold. The step at
ss_hot, from code 127 to 128 in band 0, missed the specification. Two development runs of the
``dco`` bench at ss_hot, each on a copy of the project with one pin changed in the ``dco``
parent, placed the cause outside the drawn cell. With the fine bank's vcm pin tied to vdd and the
core left on vcm, the largest step read 110.2 kHz and the overlap 42.1 %. With the core's vcm
pin tied to vdd and the fine bank left on vcm, the largest step read 271.4 kHz, and the two
halves of its reading windows differed by up to 42 kHz, so the bank's bias had not settled.

Maps against the drawn core
---------------------------

The gm/ID maps (``model/gmid.py``) picked the pair at tt, and their predictions are set against
the extracted core at every corner. Only tt compares like with like.

.. list-table::
   :header-rows: 1

   * - Figure
     - Maps (model, tt)
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - supply current in oscillation, code 32 (mA)
     - 4.57
     - 5.09 (+11.4 %)
     - 4.57 (+0.1 %)
     - 5.80 (+27.0 %)
     - ``core``
   * - 1 MHz phase noise, tank's own term (dBc/Hz, estimate)
     - -117.3
     - -119.2 (-1.9 dB)
     - -119.4 (-2.2 dB)
     - -117.8 (-0.5 dB)
     - ``blocks``

The supply current comes from the ``core`` bench in the sign-off run of this drawing, against the
4.57 mA that ``benches/core.py`` holds for the maps. The phase noise comes from ``signoff sim
signoff/pll.toml blocks`` at commit 230554b on this drawing. The maps hold neither the tail's
noise nor its degeneration, so the comparison is with the tank's own term.

The layout fault
----------------

``tests/faults/layout_plate_on_wrong_strap.patch`` is applied by ``signoff``'s faults check to a
copy of the project, and ``make layout`` then draws the copy. It moves the via2 row of every
right-hand bottom plate onto the sa strap, a one-word copying slip in the script. DRC stays
clean, and LVS must fail (``fails = "lvs"``).
