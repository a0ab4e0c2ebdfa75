Drawn DCO core and coarse bank
==============================

``dco_core`` is the one drawn block: the cross-coupled pair, the tail with its clamp and the en
inverter, the fixed MIM and the 6-bit coarse bank with its switches, bias resistors and
inverters. The coil stays a pi model in the ``dco`` parent, outside the cell, and the fine bank
and the bias stay schematics. ``layout/dco_core.py`` draws the cell with klayout.db. It draws
every device from the kit's layers, uses no generator library and no router, and writes
``build/layout/dco_core.gds`` (``make layout``; the GDS is never committed). DRC, LVS and the
extraction come from ``signoff``: the kit's KLayout deck and Magic's full rules, then Magic and
Netgen. ``signoff/dco_core.toml`` is the block's configuration, of kind analog. It includes the
locked ``signoff/dco_core.limits.toml`` and holds the ``core`` bench and the layout fault.

.. image:: ../img/dco_core_layout.png
   :width: 200
   :alt: dco_core as drawn, written by layout/dco_core.py --png

Floor plan
----------

The cell is 47.8 x 146.6 µm, or 7,006 µm² by the LVS figure ``dco_core.area_um2``. That misses
the 4,000 µm² stretch row ``core_area``, which gates nothing, and stands in ``signoff/pending``.
The vcm line and the clamp fit inside the outline that the cell had with the pass switch, so
neither changed the area. From the top:

.. list-table::
   :header-rows: 1

   * - Region
     - Drawn as
     - Schematic
   * - PMOS pair
     - 4 rows of 64 fingers, 4.26 µm, in one n-well, with n-tap strips over and under the rows
     - W 545 a side: 128 x 4.26 = 545.3 µm
   * - NMOS pair
     - 2 rows of 64 fingers, 4.25 µm
     - W 272 a side: 128 x 4.25 = 272.0 µm
   * - tail
     - 2 rows of 43 fingers, 8.44 µm, L 0.5, p taps under and over them. Their shared gate
       bar is nbias, and the clamp and the en inverter sit at its right end.
     - W 726: 86 x 8.44 = 725.8 µm
   * - coarse bits 5 to 0
     - one band each, 5 at the top. The switch row lies on the band's floor, with its two bias
       resistors beside it and the bit's inverter on the axis above it. The two plates lie
       above, and their bottom plates drop by via2 onto the switch's straps.
     - switch W 5.3 x 2^k; plates 3.41 to 19.42 µm
   * - fixed MIM
     - two 5.5 µm plates, cross-connected, at the bottom
     - ``wfix`` 5.5

Each switch has an odd number of fingers: 3 x 1.765, 5 x 2.12, 9 x 2.355, 17 x 2.495, 33 x 2.57
and 65 x 2.61 µm. With an odd count, sa is at one end and sb at the other, so the mirror image
of the row is the row itself with sa and sb exchanged. The bias resistors are res_high_po 0.35
µm wide, drawn as segments joined in li. Bits 0 to 3 have five flat segments of 8 µm; bit 4 has
three upright segments of 6.665 µm; bit 5 has one upright segment of 10 µm. LVS merges the
segments in series. Netgen matched every size within its 1 % (the pair within 0.05 %, the tail
within 0.02 %).

Bias nets
---------

The tail's gate is the nbias port itself, with no pass switch between the bias and the tail.
The tail gate is the filtered node of the bias, and a series switch would add its own noise
there. The met1 of the tail's shared gate bar runs on to the right edge, where nbias is
labelled, and the clamp's drain (W 1 µm, gate enb) joins the bar through a short met2 line. The
clamp pulls nbias low while en is low.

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
  to outp (next to vdd taps) and the NMOS rows give them to outn (next to vss taps), so each
  net has one such pair.
- **Coarse bits.** Each bit's plates and switch are mirror images about the axis, and so are
  its two resistors.
- **Fixed MIM.** The fixed plates are each other's image turned by 180 degrees. Each bottom
  plate crosses the axis as a met3 tongue to a via3 into the other net's bus. A p tap lies
  beside each tongue.
- **Tank buses.** The tank nets run on two met4 buses, 2.3 µm wide, from 0.9 to 3.2 µm either
  side of the axis. Every top plate meets its bus at the plate's inner edge, and the pair
  rows' drain straps climb to the buses under them.
- **Not mirrored.** The inverters, the clamp, the en inverter, the supply lines and the vcm
  line carry no tank signal and are not mirrored. They lie on the right half, so their lines
  under the right-hand plates load each sb node slightly more than its sa node. The vcm line
  adds 0.4 to 2.7 fF on sb1 to sb5, and bit 5's switch nodes carry 89.2 fF of wiring on sb5
  against 85.4 fF on sa5 (87.1 fF on sb5 before the vcm line).

In Magic's extraction of the drawing at commit 6ad6c3c (``signoff extract layout/magic_extract.toml
dco_core``), the two tank nets carry equal wiring capacitance:

.. list-table:: Wiring capacitance on the tank nets, extracted (fF)
   :header-rows: 1

   * - Other net
     - outp
     - outn
   * - vdd
     - 138.2
     - 127.1
   * - vss
     - 16.4
     - 26.2
   * - tail
     - 55.1
     - 55.6
   * - the other tank net
     - 65.5
     - 65.5
   * - own bottom plates (sa, sb), beyond the MIM devices
     - 69.8
     - 69.8
   * - total
     - 347.5
     - 346.7

Most of this capacitance lies in the pair rows. Each gate finger couples to the contacts of its
neighbouring source and drain columns. It is a real load that the schematic's 20 fF estimate
did not hold. It lowered the top of the range from 3.525 GHz (schematic) to 3.276 GHz at tt in
the first drawing. The fixed MIM was then cut from 7.6 to 5.5 µm plates, in the schematic and
the script together (``doc/failures/dco_core_extracted_range.md``). The ``dco`` parent now holds
only the tank wiring outside the cell (15 fF a side), the code lines and the bias lines.

Rules and checks
----------------

- ``signoff run signoff/dco_core.toml``: DRC with no error in the kit's KLayout deck and in
  Magic's full rules (density rules are run only on cells marked as finished tiles, and antenna
  rules are not run, as signoff notes), an LVS match, the extraction, and the spec rows.
- Every p diffusion lies within 15 µm of an n tap (LU.3).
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
     - the tank buses, at the top
   * - c0 to c5
     - met1
     - left edge, on each switch's lower gate bar
   * - nbias
     - met1
     - right edge, on the tail's shared gate bar
   * - vcm
     - met1
     - right edge, in bit 0's band
   * - en
     - met1
     - right edge, on the en inverter's gate bar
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
wrote it. The 617 transistors become 26, as in the schematic. ``signoff`` matches the merged
netlist against the schematic and compares its capacitance with Magic's (the ``extracted`` key).
On the drawing before the vcm line, the ``core`` bench read 3.3987 GHz on it at tt in 24 s of
CPU, against 3.39874 GHz on Magic's own netlist (``doc/failures/dco_core_extracted_runtime.md``).

Every bench that holds the core (``dco``, ``blocks``, ``loop`` in ``signoff/pll.toml`` and
``loop_full`` in ``benches/loop.toml``) gets this netlist through the cell's ``layout`` and
``extracted`` keys. It checks with ``spice.require_extracted`` that the core's subcircuit
carries the extraction's wiring capacitors, and fails otherwise (review R3).

Results on the extraction
-------------------------

The drawing of commit 6ad6c3c passed ``signoff run signoff/dco_core.toml`` in the project's
tree (SIGNOFF PASS). DRC found no error in either deck, LVS matched 52 devices and 13 ports,
and LVS caught the layout fault. The ``core`` rows come from that run, and the ``dco`` rows from
``signoff sim signoff/pll.toml dco`` at each corner on a clone of the same commit. Every figure
is a simulation of the extracted core in the ``dco`` parent, with the fine bank and the bias as
schematics (the bias with its placeholder vcm divider).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - ``core_range_high`` (GHz, at least 3.28)
     - 3.392
     - 3.417
     - 3.334
     - ``core``
   * - lowest frequency (GHz, at most 3.12)
     - 2.877
     - 2.842
     - 2.886
     - ``dco``
   * - band overlap (%, at least 25)
     - 31.90
     - 26.72
     - 33.26
     - ``dco``
   * - largest fine step (kHz, at most 150)
     - 148.5
     - 162.1, missed
     - 119.3
     - ``dco``
   * - CPU (s)
     - 20 and 818
     - 19 and 801
     - 22 and 847
     - ``core`` and ``dco``

The top of the range lies 4 to 11 MHz below that of the drawing before the vcm port, which read
3.400, 3.428 and 3.338 GHz at tt, ss_hot and ff_cold in the CI run of commit 4172361. The wiring
on the tank nets is the same as before (section Symmetry). The off switches' nodes now sit at
vcm, so their junctions have less reverse bias and more capacitance than at vdd. A development
run on a copy of the project with the core's vcm pin tied to vdd in the ``dco`` parent read
3.3997 GHz at tt and 3.3409 GHz at ff_cold, within 3 MHz of the earlier figures.

The fine step and the band overlap moved with the fine bank, whose gate resistors went to vcm in
the same schematic change. At ss_hot the largest fine step, 162.1 kHz from code 127 to 128 in
band 0, misses the specification's 150 kHz, so the row ``fine_step`` of ``signoff/pll.toml``
fails there at this commit. Two development runs of the ``dco`` bench at ss_hot, each on a copy
of the project with one pin changed in the ``dco`` parent, place the cause outside the drawn
cell. With the fine bank's vcm pin tied to vdd and the core left on vcm, the largest step read
110.2 kHz and the overlap 42.1 %. With the core's vcm pin tied to vdd and the fine bank left on
vcm, the largest step read 271.4 kHz, and the two halves of its reading windows differed by up
to 42 kHz, so the bank's bias had not settled.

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
     - 4.86 (+6.3 %)
     - 3.89 (-14.9 %)
     - 6.09 (+33.3 %)
     - ``core``
   * - 1 MHz phase noise (dBc/Hz, estimate)
     - -117.3
     - -116.9 (+0.4 dB)
     - -116.0 (+1.3 dB)
     - -118.4 (-1.1 dB)
     - ``blocks``

The supply current comes from the ``core`` bench in the sign-off run of commit 6ad6c3c. The
phase noise comes from the ``blocks`` bench in the CI run of commit 4172361, on the drawing
before the vcm port, and was not run again on this drawing. At tt the drawn core draws 6.3 %
more than the maps at code 32. The schematic drew 7.6 to 8.7 % more over codes 0, 32 and 63
(``doc/blocks/dco.rst``).

The layout fault
----------------

``tests/faults/layout_plate_on_wrong_strap.patch`` is applied by ``signoff``'s faults check to a
copy of the project, and ``make layout`` then draws the copy. It moves the via2 row of every
right-hand bottom plate onto the sa strap, a one-word copying slip in the script. DRC stays
clean, and LVS must fail (``fails = "lvs"``).
