Drawn DCO core and coarse bank
==============================

``dco_core`` is the one drawn block: the cross-coupled pair, the tail, the enable devices, the
fixed MIM and the 6-bit coarse bank with its switches, bias resistors and inverters. The coil
stays a pi model in the ``dco`` parent, outside the cell, and the fine bank and the bias stay
schematics. ``layout/dco_core.py`` draws the cell with klayout.db. It draws every device from
the kit's layers, uses no generator library and no router, and writes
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
From the top:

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
     - 2 rows of 43 fingers, 8.44 µm, L 0.5, p taps under and over them; pass, clamp and the
       en inverter at the right end of their shared gate bar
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
- **Not mirrored.** The inverters, the enable devices and the supply lines carry no tank
  signal and are not mirrored.

In Magic's extraction of the drawing at commit 4172361 (``signoff extract layout/magic_extract.toml
dco_core``), the two tank nets carry equal wiring capacitance:

.. list-table:: Wiring capacitance on the tank nets, extracted (fF)
   :header-rows: 1

   * - Other net
     - outp
     - outn
   * - vdd
     - 138.2
     - 127.2
   * - vss
     - 16.4
     - 26.3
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
- Every port is labelled on metal in the top cell: outp and outn on the met4 buses, c0 to c5 at
  the left edge on met1, nbias and en at the right edge on met1, vdd and vss on the met3 rails at
  both edges.
- The extracted netlist is flat, with the schematic's port order.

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
wrote it. The 618 transistors become 27, as in the schematic. ``signoff`` matches the merged
netlist against the schematic and compares its capacitance with Magic's (the ``extracted`` key).
At tt the ``core`` bench read 3.3987 GHz on it in 24 s of CPU, against 3.39874 GHz on Magic's
own netlist (``doc/failures/dco_core_extracted_runtime.md``).

Every bench that holds the core (``dco``, ``blocks``, ``loop`` in ``signoff/pll.toml`` and
``loop_full`` in ``benches/loop.toml``) gets this netlist through the cell's ``layout`` and
``extracted`` keys. It checks with ``spice.require_extracted`` that the core's subcircuit
carries the extraction's wiring capacitors, and fails otherwise (review R3).

Results on the extraction
-------------------------

From the clean-clone CI run of commit 4172361 (``signoff run signoff/dco_core.toml`` and
``signoff/pll.toml``). Every figure is a simulation of the extracted core in the ``dco`` parent,
with the fine bank and the bias as schematics. The phase noise is an estimate from the impulse
sensitivity function and ``.noise``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - ``core_range_high`` (GHz, at least 3.28)
     - 3.400
     - 3.428
     - 3.338
     - ``core``
   * - lowest frequency (GHz, at most 3.12)
     - 2.876
     - 2.840
     - 2.883
     - ``dco``
   * - band overlap (%, at least 25)
     - 45.40
     - 41.27
     - 47.60
     - ``dco``
   * - largest fine step (kHz, at most 150)
     - 113.6
     - 115.5
     - 104.5
     - ``dco``
   * - ``core`` bench CPU (s)
     - 24 s on the merged netlist; the ``dco`` bench takes 790 to 860 s
     -
     -
     -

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
     - 4.85 (+6.1 %)
     - 3.86 (-15.5 %)
     - 6.11 (+33.7 %)
     - ``core``
   * - 1 MHz phase noise (dBc/Hz, estimate)
     - -117.3
     - -116.9 (+0.4 dB)
     - -116.0 (+1.3 dB)
     - -118.4 (-1.1 dB)
     - ``blocks``

At tt the drawn core draws 6.1 % more than the maps at code 32. The schematic drew 7.6 to 8.7 %
more over codes 0, 32 and 63 (``doc/blocks/dco.rst``). Its 1 MHz phase noise lies 0.4 dB above
the maps' estimate.

The layout fault
----------------

``tests/faults/layout_plate_on_wrong_strap.patch`` is applied by ``signoff``'s faults check to a
copy of the project, and ``make layout`` then draws the copy. It moves the via2 row of every
right-hand bottom plate onto the sa strap, a one-word copying slip in the script. DRC stays
clean, and LVS must fail (``fails = "lvs"``).
