"""Layout of dco_core: the cross-coupled pair, the tail with its degeneration and the enable
devices, the fixed MIM and the 6-bit coarse bank with its switches, bias resistors and inverters,
drawn with klayout.db.

    python3 layout/dco_core.py build/layout/dco_core.gds [--png doc/img/dco_core_layout.png]

Every device is drawn here from the kit's layers (SKY130 GDS numbers); the schematic is
cells/dco_core.spice and the sizes follow it. The cell's vertical axis is x = 0: outp lives on the
left half and outn on the right. The pair rows, the plates, the switches and the bias resistors
are each their own mirror image across that axis with the two tank nets exchanged; the fixed
plates are each other's image turned by 180 degrees. The tail, its resistors, the inverters, the
clamp and en devices, the supply lines and the vcm line are not mirrored, as they carry no tank
signal.

Floor plan, top to bottom:
  clamp, en       the clamp of nbias and the en inverter at the right, over a p tap of their own
  resistors       the eight degeneration resistors (5.73 x 5.1) as two rows of four, under a
                  met3 vss bar that joins both vss rails
  tail            6 rows of 16 fingers (15.125 um, l = 2), each with its own gate bar and a p tap
                  under and over it; the bars meet the nbias line at the right
  NMOS pair       2 rows of 64 fingers (4.25 um) in an isolated p-well on the tail: deep n-well
                  under the p-well, p taps under and over the rows, and an n-well ring on vdd
                  that merges with the PMOS n-well below
  PMOS pair       4 rows of 64 fingers (4.26 um), in the n-well between two n-tap strips
  coarse bank     one band a bit, 5 at the top: the switch row on the band's floor, the two
                  bias resistors beside it, the inverter above it, and the two plates above all,
                  their bottom plates dropping onto the switch's straps
  fixed MIM       the two cross-connected plates
The tank nets run on two met4 buses beside the axis, outp at -3.2 to -0.9 um and outn mirrored,
from the fixed plates to the top of the NMOS rows: every top plate touches its bus with its inner
edge, and the pair rows' drain straps climb to the buses by via2 and via3 under them. The tail
and its resistors lie above the buses' end, so the buses do not cross them. met3 holds the
bottom plates, the supply rails at both edges, the pair's source lines, the tail and tsrc lines
and the resistors' wiring; met2 the rows' straps, the vcm line, which runs up the right side to
every coarse inverter's p source (the n-tap beside it stays on vdd), and the nbias line; met1
and li the contacts and gate bars. The bus is kept narrow and short because the tank's wiring
capacitance sets the top of the range.

Run by `make layout`; the GDS stays in build/. The PNG in doc/img is written by this script with
--png.
"""
import argparse
import os
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers (layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# device rules used below (um)
SD_IN = 0.33     # inner source/drain between gates: contact 0.17 and 0.08 to each gate
SD_END = 0.31    # outer source/drain: 0.08 to the gate, contact 0.17, 0.06 of diffusion beyond
ENDCAP = 0.13    # poly past the diffusion
BAR_GAP = 0.35   # diffusion to a gate bar: an end cap and the 0.21 poly spacing
BAR_H = 0.33     # gate bar: contact 0.17 with 0.08 of poly above and below
STRAP_H = 0.32   # met2 strap: via 0.15 with 0.085 of met2 each side
M1_COL = 0.26    # met1 over a source/drain column: via 0.15 with 0.055 each side


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        xa, xb = sorted((snap(x0), snap(x1)))
        ya, yb = sorted((snap(y0), snap(y1)))
        if xb - xa < GRID or yb - ya < GRID:
            raise ValueError(f"empty box on {spec}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(spec)).insert(
            db.Box(round(xa * 1000), round(ya * 1000), round(xb * 1000), round(yb * 1000)))

    def label(self, metal, text, x, y):
        self.box(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layer(LABEL[metal])).insert(
            db.Text(text, db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))

    # --- cuts -----------------------------------------------------------------------------
    def cuts(self, spec, size, space, x0, y0, x1, y1):
        """An array of square cuts centred in the box, as many as fit."""
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        sx = (x1 - x0 - (nx - 1) * (size + space) - size) / 2
        sy = (y1 - y0 - (ny - 1) * (size + space) - size) / 2
        if sx < -1e-9 or sy < -1e-9:
            raise ValueError(f"no room for a cut of {spec} in {x0} {y0} {x1} {y1}")
        for i in range(nx):
            for j in range(ny):
                cx = snap(x0 + sx + i * (size + space))
                cy = snap(y0 + sy + j * (size + space))
                self.box(spec, cx, cy, cx + size, cy + size)

    def via(self, cut, size, space, lower, lower_enc, upper, upper_enc, x, y, nx, ny):
        """nx by ny cuts centred at x, y, with the metal below and above enclosing them by
        (across x, across y) each."""
        w = size * nx + space * (nx - 1)
        h = size * ny + space * (ny - 1)
        for metal, (ex, ey) in ((lower, lower_enc), (upper, upper_enc)):
            self.box(metal, x - w / 2 - ex, y - h / 2 - ey, x + w / 2 + ex, y + h / 2 + ey)
        self.cuts(cut, size, space, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via1(self, x, y, nx=1, ny=1):
        """via1 (0.15, 0.17 apart); met1 0.055 / 0.085 round it, met2 0.085 / 0.055."""
        self.via(VIA1, 0.15, 0.17, MET1, (0.055, 0.085), MET2, (0.085, 0.055), x, y, nx, ny)

    def via2(self, x, y, nx=1, ny=1):
        """via2 (0.2, 0.2 apart); met2 0.085 round it, met3 0.15 for the 0.24 um2 of met3.6."""
        self.via(VIA2, 0.2, 0.2, MET2, (0.085, 0.085), MET3, (0.15, 0.15), x, y, nx, ny)

    def via3(self, x, y, nx=1, ny=1):
        """via3 (0.2, 0.2 apart); met3 0.15 round it, met4 0.065."""
        self.via(VIA3, 0.2, 0.2, MET3, (0.15, 0.15), MET4, (0.065, 0.065), x, y, nx, ny)

    # --- devices --------------------------------------------------------------------------
    def row(self, cx, yb, nf, wf, l, cols, sides, straps, implant, bar_ext=(0.0, 0.0)):
        """A row of nf vertical gates of width wf and length l on one diffusion, centred at cx.

        cols: the net of each of the nf + 1 source/drain columns, left to right.
        sides: for each gate, 't', 'b' or 'tb': the gate bar(s) that it reaches.
        straps: [(net, y offset from the diffusion's bottom)], a met2 strap each, joined by via1
        to every column of that net. Returns the geometry that the caller wires to.
        """
        width = 2 * SD_END + nf * l + (nf - 1) * SD_IN
        x0 = snap(cx - width / 2)
        x1 = snap(x0 + width)
        self.box(DIFF, x0, yb, x1, yb + wf)
        grow = 0.125
        self.box(implant, x0 - grow, yb - grow, x1 + grow, yb + wf + grow)
        gates = [snap(x0 + SD_END + i * (l + SD_IN)) for i in range(nf)]
        centres = [snap(x0 + 0.145)] + [snap(g + l + SD_IN / 2) for g in gates[:-1]] + [snap(x1 - 0.145)]
        assert len(cols) == nf + 1 and len(sides) == nf
        # source and drain columns: licon, li, mcon, met1
        n_licon = int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        span = (n_licon - 1) * 0.34 + 0.17
        ly0 = snap(yb + (wf - span) / 2)
        for xc in centres:
            for k in range(n_licon):
                self.box(LICON, xc - 0.085, ly0 + k * 0.34, xc + 0.085, ly0 + k * 0.34 + 0.17)
            li0, li1 = ly0 - 0.08, ly0 + span + 0.08
            self.box(LI, xc - 0.085, li0, xc + 0.085, li1)
            n_m = int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1
            mspan = (n_m - 1) * 0.36 + 0.17
            my0 = snap((li0 + li1 - mspan) / 2)
            for k in range(n_m):
                self.box(MCON, xc - 0.085, my0 + k * 0.36, xc + 0.085, my0 + k * 0.36 + 0.17)
            self.box(MET1, xc - M1_COL / 2, my0 - 0.06, xc + M1_COL / 2, my0 + mspan + 0.06)
        col_m1 = (my0 - 0.06, my0 + mspan + 0.06)
        # gates and bars
        top = yb + wf + BAR_GAP
        bot = yb - BAR_GAP
        for g, side in zip(gates, sides):
            ya = bot - BAR_H if "b" in side else yb - ENDCAP
            yt = top + BAR_H if "t" in side else yb + wf + ENDCAP
            self.box(POLY, g, ya, g + l, yt)
        bars = {}
        for side, y0 in (("t", top), ("b", bot - BAR_H)):
            on = [g for g, s in zip(gates, sides) if side in s]
            if not on:
                continue
            bx0 = min(on) - bar_ext[0]
            bx1 = max(on) + l + bar_ext[1]
            self.gate_bar(bx0, bx1, y0)
            bars[side] = (bx0, bx1, y0)
        out = {"x0": x0, "x1": x1, "yb": yb, "yt": yb + wf, "cols": centres, "gates": gates,
               "bars": bars, "straps": {}}
        for net, dy in straps:
            yc = snap(yb + dy)
            assert col_m1[0] + 0.16 <= yc <= col_m1[1] - 0.16, (net, dy, col_m1)
            xs = [xc for xc, c in zip(centres, cols) if c == net]
            for xc in xs:
                self.via1(xc, yc)
            self.box(MET2, min(xs) - 0.16, yc - STRAP_H / 2, max(xs) + 0.16, yc + STRAP_H / 2)
            out["straps"][net] = (min(xs) - 0.16, max(xs) + 0.16, yc)
        return out

    def contact_row(self, x0, x1, cy, margin):
        """licon cuts (0.17, 0.17 apart) along cy from x0 + margin to x1 - margin, centred, the li
        over them with 0.08 beyond the end cuts, and mcon cuts (0.17, 0.19 apart) on that li.
        Returns the span of the licon cuts and of the mcon cuts as (start, length)."""
        n = int((x1 - x0 - 2 * margin - 0.17) / 0.34 + 1e-6) + 1
        span = (n - 1) * 0.34 + 0.17
        c0 = snap((x0 + x1 - span) / 2)
        for k in range(n):
            self.box(LICON, c0 + k * 0.34, cy, c0 + k * 0.34 + 0.17, cy + 0.17)
        self.box(LI, c0 - 0.08, cy, c0 + span + 0.08, cy + 0.17)
        nm = int((span + 0.16 - 0.17) / 0.36 + 1e-6) + 1
        mspan = (nm - 1) * 0.36 + 0.17
        m0 = snap((x0 + x1 - mspan) / 2)
        for k in range(nm):
            self.box(MCON, m0 + k * 0.36, cy, m0 + k * 0.36 + 0.17, cy + 0.17)
        return (c0, span), (m0, mspan)

    def gate_bar(self, x0, x1, y0):
        """Poly bar 0.33 high from x0 to x1 with contacts, li and met1 along it."""
        self.box(POLY, x0, y0, x1, y0 + BAR_H)
        cy = snap(y0 + 0.08)
        (c0, span), (m0, mspan) = self.contact_row(x0, x1, cy, 0.05)
        self.box(NPC, c0 - 0.1, cy - 0.1, c0 + span + 0.1, cy + 0.27)
        self.box(MET1, m0 - 0.06, y0, m0 + mspan + 0.06, y0 + BAR_H)

    def tap(self, x0, x1, y0, kind):
        """A tap strip 0.41 high with contacts, li and met1, kind 'p' or 'n'. Returns the met1's
        x span and its middle height."""
        self.box(TAP, x0, y0, x1, y0 + 0.41)
        grow = 0.125
        self.box(PSDM if kind == "p" else NSDM, x0 - grow, y0 - grow, x1 + grow, y0 + 0.41 + grow)
        cy = y0 + 0.12
        self.contact_row(x0, x1, cy, 0.12)
        self.box(MET1, x0, cy - 0.08, x1, cy + 0.25)
        return (x0, x1, cy + 0.085)

    def resistor(self, a0, b0, length, n_seg, vertical, sign=1, start_far=False):
        """A res_high_po of width 0.35 as n_seg segments of length `length` side by side at a
        pitch of 0.83, joined end to end in li. The segments run along b from b0 (y when
        vertical, x when not) and step by sign * 0.83 across from a0. The chain starts at the
        near end (b0) of the first segment, or at its far end with start_far. Returns the chain's
        two end points (x, y) and the length of a segment with its heads."""
        head = 2.08   # poly beyond the body: the 2.0 contact slot and 0.08

        def put(spec, a_lo, b_lo, a_hi, b_hi):
            if vertical:
                self.box(spec, a_lo, b_lo, a_hi, b_hi)
            else:
                self.box(spec, b_lo, a_lo, b_hi, a_hi)

        total = length + 2 * head
        centres = [a0 + sign * 0.83 * k for k in range(n_seg)]
        for a in centres:
            put(POLY, a - 0.175, b0, a + 0.175, b0 + total)
            put(POLYRES, a - 0.175, b0 + head, a + 0.175, b0 + head + length)
            put(NPC, a - 0.27, b0 - 0.095, a + 0.27, b0 + total + 0.095)
            put(LICON, a - 0.095, b0 + 0.08, a + 0.095, b0 + 2.08)
            put(LICON, a - 0.095, b0 + head + length, a + 0.095, b0 + total - 0.08)
            put(LI, a - 0.175, b0, a + 0.175, b0 + 2.16)
            put(LI, a - 0.175, b0 + total - 2.16, a + 0.175, b0 + total)
        lo, hi = min(centres), max(centres)
        put(PSDM, lo - 0.285, b0 - 0.11, hi + 0.285, b0 + total + 0.11)
        put(RPM, lo - 0.635, b0 - 0.2, hi + 0.635, b0 + total + 0.2)
        near, far = b0 + 1.08, b0 + total - 1.08
        at = far if start_far else near
        first = (centres[0], at)
        for k in range(n_seg - 1):
            # leave segment k at its other end and cross to segment k + 1 there
            at = near if at == far else far
            a, b = centres[k], centres[k + 1]
            put(LI, min(a, b) - 0.175, at - 1.08, max(a, b) + 0.175, at + 1.08)
        at = near if at == far else far
        last = (centres[-1], at)
        if not vertical:
            first, last = (first[1], first[0]), (last[1], last[0])
        return first, last, total

    def wide_resistor(self, x0, y0, length, width):
        """A res_high_po of the given width lying along x from x0, its body `length` long, with a
        column of 0.19 x 2.0 contact slots in each head and li over each head. The implants are
        the caller's, drawn once round a group. Returns the x spans of the two heads."""
        head = 2.08
        total = length + 2 * head
        self.box(POLY, x0, y0, x0 + total, y0 + width)
        self.box(POLYRES, x0 + head, y0, x0 + head + length, y0 + width)
        n = int((width - 0.16 - 0.19) / 0.54 + 1e-6) + 1
        span = (n - 1) * 0.54 + 0.19
        s0 = snap(y0 + (width - span) / 2)
        for hx in (x0 + 0.08, x0 + total - 2.08):
            for k in range(n):
                self.box(LICON, hx, s0 + k * 0.54, hx + 2.0, s0 + k * 0.54 + 0.19)
        self.box(LI, x0, y0, x0 + 2.16, y0 + width)
        self.box(LI, x0 + total - 2.16, y0, x0 + total, y0 + width)
        return (x0, x0 + head), (x0 + total - head, x0 + total)

    def mim(self, x0, y0, s):
        """cap_mim_m3_1 of s x s: capm with met3 0.14 around it, via3 cuts 0.2 inside it and met4."""
        self.box(CAPM, x0, y0, x0 + s, y0 + s)
        self.box(MET3, x0 - 0.14, y0 - 0.14, x0 + s + 0.14, y0 + s + 0.14)
        self.cuts(VIA3, 0.2, 0.2, x0 + 0.2, y0 + 0.2, x0 + s - 0.2, y0 + s - 0.2)
        self.box(MET4, x0, y0, x0 + s, y0 + s)


# --- the cell -------------------------------------------------------------------------------

HALF = 24.0            # half the cell's width
VSS_RAIL = 22.6        # met3 rails at both edges, 1.34 clear of every plate
VDD_RAIL = 23.6
RAIL_W = 0.6
VCM_LINE = 21.2        # met2, between the bit 5 plate's clearance and the vss rail's vias
PLATE_X = 0.9          # plates start this far from the axis: 1.34 of met3 clearance across it
PLATE_GAP = 1.34       # capm to unrelated met3 (capm.11)
BUS_OUT = 3.2          # the tank's met4 buses span 0.9 to 3.2 um from the axis, over the plates'
BUS_MID = 2.05         # inner edges and the fixed plates' cross vias

PAIR_UNITS = 16        # A A B B finger groups in a pair row: 64 fingers
PMOS_ROWS = 4          # 4 x 64 fingers of 4.26 um: 545.3 um for each side of the pair
PMOS_WF = 4.26
NMOS_ROWS = 2          # 2 x 64 fingers of 4.25 um: 272 um for each side
NMOS_WF = 4.25

# isolated p-well of the NMOS pair
HOLE_HALF = 16.2       # the p-well's half width, 0.7 beyond the rows' diffusion
DNW_IN = 1.2           # deep n-well beyond the p-well (nwell.6 asks 1.03)
RING_OUT = 0.4         # n-well beyond the deep n-well (nwell.5a)

TAIL_NF = 16           # 6 x 16 fingers of 15.125 um, l = 2: 1452 um
TAIL_ROWS = 6
TAIL_WF = 15.125
TAIL_L = 2.0
TAIL_HALF = (2 * SD_END + TAIL_NF * TAIL_L + (TAIL_NF - 1) * SD_IN) / 2     # 18.785
TAIL_LINE = TAIL_HALF + 0.75       # met3 lines 0.8 wide: tail down to the pair, tsrc up to the
TSRC_LINE = TAIL_HALF + 1.95       # resistors
NBIAS_LINE = 21.75     # met2, the tail's gate bars up to the clamp

DEGEN_W = 5.73         # degeneration resistors, 8 in parallel
DEGEN_L = 5.1
DEGEN_GAP = 0.5        # poly between neighbouring heads

# coarse bits: plate side (um, as in the schematic: bits 1 to 5 are trimmed below binary area so
# that the drawn bank's weights are binary), switch fingers (odd, so that sa and sb swap under the
# mirror) and finger width, bias resistor as segments of a length, and the stack's direction
COARSE = [
    # plate, nf, wf, resistor segments, segment length, vertical
    (3.41, 3, 1.765, 5, 8.0, False),    # 1x:  5.3 um switch, 40 um resistor
    (4.85, 5, 2.12, 5, 8.0, False),     # 2x: 10.6 um
    (6.91, 9, 2.355, 5, 8.0, False),    # 4x: 21.2 um
    (9.77, 17, 2.495, 5, 8.0, False),   # 8x: 42.4 um
    (13.76, 33, 2.57, 3, 6.665, True),  # 16x: 84.8 um switch, 20 um resistor
    (19.42, 65, 2.61, 1, 10.0, True),   # 32x: 169.6 um switch, 10 um resistor
]
FIXED = 3.0


def rails(d, y0, y1):
    for s in (-1, 1):
        d.box(MET3, s * VSS_RAIL - RAIL_W / 2, y0, s * VSS_RAIL + RAIL_W / 2, y1)
        d.box(MET3, s * VDD_RAIL - RAIL_W / 2, y0, s * VDD_RAIL + RAIL_W / 2, y1)


def to_rail(d, x_from, y, rail_x, layer_from=MET1):
    """A met1 (or met2) line at y from x_from to a rail, climbing by via1 and via2 there."""
    if layer_from == MET1:
        d.box(MET1, x_from, y - 0.165, rail_x, y + 0.165)
        d.via1(rail_x, y)
    else:
        d.box(MET2, x_from, y - 0.16, rail_x, y + 0.16)
    d.via2(rail_x, y)


def floor_tap(d, y):
    """p tap across the cell at y, on vss at both rails."""
    x = VSS_RAIL - 0.6
    m = d.tap(-x, x, y, "p")
    yc = m[2]
    for s in (-1, 1):
        d.box(MET1, s * x, yc - 0.165, s * VSS_RAIL, yc + 0.165)
        d.via1(s * VSS_RAIL, yc)
        d.via2(s * VSS_RAIL, yc)
    return y + 0.41


def fixed_band(d, y0):
    """The two fixed plates, cross-connected: cfixa (top outp, bottom outn) on the left and
    cfixb (top outn, bottom outp) on the right, each the other turned by 180 degrees. A p tap
    lies under cfixa's tongue as coarse bit 0's floor tap lies over cfixb's, so the two tongues
    see alike neighbours."""
    floor_tap(d, y0)
    yf = y0 + 0.41 + 0.5 + 2.0
    s = FIXED
    for sign in (-1, 1):
        # capm of cfixa at the left (sign -1), of cfixb at the right
        xa = -PLATE_X - s if sign < 0 else PLATE_X
        d.mim(xa, yf, s)
    # cfixa's bottom plate: a tongue under cfixb, 1.4 clear of its capm, to a via3 into outn
    ty = yf - 1.4 - 0.6
    d.box(MET3, -PLATE_X - s - 0.14, ty, 3.6, ty + 0.6)
    d.box(MET3, -PLATE_X - s - 0.14, ty, -2.2, yf)
    d.via3(2.6, ty + 0.3, nx=3)
    # cfixb's bottom plate: the same tongue turned, over cfixa, to a via3 into outp
    ty2 = yf + s + 1.4
    d.box(MET3, -3.6, ty2, PLATE_X + s + 0.14, ty2 + 0.6)
    d.box(MET3, 2.2, yf + s, PLATE_X + s + 0.14, ty2 + 0.6)
    d.via3(-2.6, ty2 + 0.3, nx=3)
    return ty2 + 0.6, yf + s     # top of its met3, top of its capm


def coarse_band(d, bit, y0, last_capm_top):
    """One coarse bit: floor tap, switch row, bias resistors, inverter, plates.

    Returns the top of the band's devices, the top of its capm and the inverter's points."""
    s, nf, wf, nseg, seg, vertical = COARSE[bit]
    # the band's floor: the p tap, then the switch row 1.25 above it, unless the plates below
    # need the row higher (the rims of this band stay 1.34 clear of the capm below)
    yb = y0 + 1.25
    yb = max(yb, last_capm_top + PLATE_GAP + 0.465 - wf / 2 + 0.02)
    yb = snap(yb)
    floor_tap(d, yb - 1.25)
    cols = ["sa" if i % 2 == 0 else "sb" for i in range(nf + 1)]
    y_sa = snap(wf / 2 + 0.3)
    y_sb = snap(wf / 2 - 0.3)
    r = d.row(0.0, yb, nf, wf, 0.15, cols, ["tb"] * nf, [("sb", y_sb), ("sa", y_sa)], NSDM)
    ysa, ysb = yb + y_sa, yb + y_sb
    # c_k: the bottom bar's met1 runs to the left edge, where the port is
    bx0, bx1, by0 = r["bars"]["b"]
    d.box(MET1, -HALF + 0.2, by0, bx0 + 0.6, by0 + BAR_H)
    d.label(MET1, f"c{bit}", -HALF + 0.5, by0 + BAR_H / 2)

    # bias resistors, sa side on the left and sb side on the right, mirror images
    ends = {}
    total = seg + 2 * 2.08
    for sign in (-1, 1):
        edge = r["x0"] if sign < 0 else r["x1"]
        if vertical:
            x_first = edge + sign * 1.0
            first, last, _ = d.resistor(x_first, yb - 0.2, seg, nseg, True, sign=sign)
        else:
            yr = yb + 0.2
            inner = edge + sign * 0.6
            b0 = inner - total if sign < 0 else inner
            first, last, _ = d.resistor(yr, b0, seg, nseg, False, start_far=(sign < 0))
        ends[sign] = (first, last)
    # the switch end of each resistor joins its strap
    for sign, net_y in ((-1, ysa), (1, ysb)):
        (fx, fy), (lx, ly) = ends[sign]
        d.box(MCON, fx - 0.085, fy - 0.085, fx + 0.085, fy + 0.085)
        d.via1(fx, fy)
        d.box(MET2, fx - 0.16, min(fy, net_y) - 0.16, fx + 0.16, max(fy, net_y) + 0.16)
        strap_end = r["straps"]["sa" if sign < 0 else "sb"]
        if sign < 0:
            d.box(MET2, fx - 0.16, net_y - STRAP_H / 2, strap_end[0] + 0.2, net_y + STRAP_H / 2)
        else:
            d.box(MET2, strap_end[1] - 0.2, net_y - STRAP_H / 2, fx + 0.16, net_y + STRAP_H / 2)
        # the far end climbs to the cb line
        d.box(MCON, lx - 0.085, ly - 0.085, lx + 0.085, ly + 0.085)
        d.via1(lx, ly)
    # the cb line runs over the far ends
    y_cb = snap(max(ends[-1][1][1], ends[1][1][1]) + 0.6)
    res_top = yb - 0.2 + total + 0.2 if vertical else y_cb
    for sign in (-1, 1):
        lx, ly = ends[sign][1]
        d.box(MET2, lx - 0.16, ly, lx + 0.16, y_cb + 0.16)
    lxl, lxr = ends[-1][1][0], ends[1][1][0]
    d.box(MET2, lxl - 0.16, y_cb - 0.16, lxr + 0.16, y_cb + 0.16)

    # the inverter on the axis, over the cb line beside flat resistors or level with the far
    # ends of upright ones; its gate is the switch's top bar carried up in poly
    ty0 = r["bars"]["t"][2]
    gx = r["gates"][nf // 2]
    yn = snap(max(ty0 + BAR_H + 0.2, y_cb - 0.1 if vertical else y_cb + 0.5))
    inv = inverter(d, gx, ty0 + BAR_H, yn, source_on_tap=False)
    # output to the cb line
    d.box(MET2, inv["out_x"] - 0.16, min(inv["out_y0"], y_cb) - 0.16, inv["out_x"] + 0.16,
          max(inv["out_y1"], y_cb) + 0.16)
    # supplies to the right-hand rails, the p source to the vcm line
    to_rail(d, inv["vss"][0], inv["vss"][1], VSS_RAIL)
    to_rail(d, inv["vdd"][0], inv["vdd"][1], VDD_RAIL)
    xs, ys = inv["source"]
    d.box(MET2, xs - 0.16, ys - 0.16, VCM_LINE + 0.16, ys + 0.16)

    # plates: capm above the strap's via2, the met3 reaching down over both straps
    cy0 = snap(ysa + 0.1 + 0.15)
    rim0 = snap(ysb - 0.1 - 0.065)
    for sign, net_y, strap in ((-1, ysa, "sa"), (1, ysb, "sb")):
        xa = -PLATE_X - s if sign < 0 else PLATE_X
        d.mim(xa, cy0, s)
        mx0, mx1 = xa - 0.14, xa + s + 0.14
        d.box(MET3, mx0, rim0, mx1, cy0)
        # via2 where the rim lies over this side's strap or its run to the resistor
        st = r["straps"][strap]
        fx = ends[sign][0][0]
        lo = min(st[0], fx) + 0.2
        hi = max(st[1], fx) - 0.2
        lo, hi = max(lo, mx0 + 0.2), min(hi, mx1 - 0.2)
        if hi - lo < 0.2:
            raise ValueError(f"bit {bit}: no room for the bottom plate's via2")
        n = int((hi - lo - 0.2) / 0.4 + 1e-6) + 1
        for k in range(n):
            xc = lo + 0.1 + k * 0.4
            d.box(VIA2, xc - 0.1, net_y - 0.1, xc + 0.1, net_y + 0.1)
        d.box(MET2, lo - 0.085, net_y - STRAP_H / 2, hi + 0.085, net_y + STRAP_H / 2)
    top = max(inv["top"], res_top)
    return top, cy0 + s, inv


def inverter(d, gx, y_bar_top, yn, source_on_tap=True):
    """Minimum inverter (n 0.42, p 0.84) on a vertical gate at gx that rises from a gate bar.

    Sources and the n-tap lie on the right, the output column on the left. Without
    source_on_tap the p source gets a via1 of its own instead of the met1 to the tap. Returns
    the points to wire: the output column, the supplies, the p source and the inverter's top."""
    l = 0.15
    yp = yn + 0.42 + 0.94
    d.box(POLY, gx, y_bar_top - 0.05, gx + l, yp + 0.84 + ENDCAP)
    x0, x1 = gx - SD_END, gx + l + SD_END
    d.box(DIFF, x0, yn, x1, yn + 0.42)
    d.box(NSDM, x0 - 0.125, yn - 0.125, x1 + 0.125, yn + 0.42 + 0.125)
    d.box(DIFF, x0, yp, x1, yp + 0.84)
    d.box(PSDM, x0 - 0.125, yp - 0.125, x1 + 0.125, yp + 0.84 + 0.125)
    # n tap to the right of the p device, in the same well
    tx0 = x1 + 0.4
    d.box(TAP, tx0, yp, tx0 + 0.75, yp + 0.84)
    d.box(NSDM, tx0 - 0.125, yp - 0.125, tx0 + 0.75 + 0.125, yp + 0.84 + 0.125)
    d.box(NWELL, x0 - 0.18, yp - 0.18, tx0 + 0.75 + 0.18, yp + 0.84 + 0.18)
    for (y0, h) in ((yn, 0.42), (yp, 0.84)):
        for xc in (x0 + 0.145, x1 - 0.145):
            cy = y0 + h / 2
            d.box(LICON, xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
            d.box(LI, xc - 0.085, cy - 0.165, xc + 0.085, cy + 0.165)
            d.box(MCON, xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
            d.box(MET1, xc - 0.13, cy - 0.145, xc + 0.13, cy + 0.145)
    tcx, tcy = tx0 + 0.375, yp + 0.42
    d.box(LICON, tcx - 0.085, tcy - 0.085, tcx + 0.085, tcy + 0.085)
    d.box(LI, tcx - 0.085, tcy - 0.165, tcx + 0.085, tcy + 0.165)
    d.box(MCON, tcx - 0.085, tcy - 0.085, tcx + 0.085, tcy + 0.085)
    xs = x1 - 0.145
    if source_on_tap:
        d.box(MET1, xs - 0.13, tcy - 0.145, tcx + 0.13, tcy + 0.145)
    else:
        d.box(MET1, tcx - 0.13, tcy - 0.145, tcx + 0.13, tcy + 0.145)
        d.via1(xs, tcy)
    xo = x0 + 0.145
    d.via1(xo, yn + 0.21)
    d.via1(xo, tcy)
    return {"out_x": xo, "out_y0": yn + 0.21, "out_y1": tcy,
            "vss": (x1 - 0.145, yn + 0.21), "vdd": (tcx, tcy), "source": (xs, tcy),
            "yn": yn, "top": yp + 0.84 + 0.18}


def pair_rows(d, y0, n_rows, wf, implant, source, first_flip=False):
    """Rows of the cross-coupled pair. In each row the fingers run S gA DA gA S gB DB gB ...:
    A is the side whose drain is outp and gate outn, B the other. Mirrored across the axis, A
    and B trade places, so each row is its own mirror image with the tank nets exchanged. Rows
    alternate in flip so that neighbours share a gate bar. An even number of rows leaves one net
    with both outer bars, next to the taps: the PMOS rows give them to outp (beside vdd) and the
    NMOS rows, which start flipped, to outn (beside vss), so each tank net gets one such pair.

    Returns the bottom of the first row's lower bar and the top of the last row's upper bar."""
    cols = []
    for _ in range(PAIR_UNITS):
        cols += [source, "outp", source, "outn"]
    cols.append(source)
    nf = 4 * PAIR_UNITS
    line = {"outp": -(ROW_HALF + 1.5), "outn": ROW_HALF + 1.5}
    bars_y = []
    for r in range(n_rows):
        flip = (r % 2 == 1) != first_flip
        yb = snap(y0 + r * (wf + 2 * BAR_GAP + BAR_H))
        a_side, b_side = ("b", "t") if flip else ("t", "b")
        sides = [a_side if i % 4 < 2 else b_side for i in range(nf)]
        low, high = ("outn", "outp") if flip else ("outp", "outn")
        straps = [(low, snap(0.2 * wf)), (source, snap(0.5 * wf)), (high, snap(0.8 * wf))]
        row = d.row(0.0, yb, nf, wf, 0.15, cols, sides, straps, implant)
        for net in ("outp", "outn"):
            x0, x1, yc = row["straps"][net]
            x = line[net]
            d.box(MET2, min(x0, x) - 0.16, yc - STRAP_H / 2, max(x1, x) + 0.16, yc + STRAP_H / 2)
        x0, x1, yc = row["straps"][source]
        d.box(MET2, -ROW_HALF - 0.5 - 0.185, yc - STRAP_H / 2, ROW_HALF + 0.5 + 0.185, yc + STRAP_H / 2)
        for s in (-1, 1):
            d.via2(s * (ROW_HALF + 0.5), yc)
        # gate bars: A gates are outn, B gates outp; each bar's met1 runs to its net's line
        for side, (bx0, bx1, by) in row["bars"].items():
            net = "outn" if side == a_side else "outp"
            x = line[net]
            d.box(MET1, min(bx0, x - 0.2), by, max(bx1, x + 0.2), by + BAR_H)
            d.via1(x, by + BAR_H / 2)
            bars_y.append(by)
        # the straps climb to the met4 buses over the axis
        for net, sx in (("outp", -1), ("outn", 1)):
            yc = row["straps"][net][2]
            d.via2(sx * BUS_MID, yc, nx=2)
            d.via3(sx * BUS_MID, yc, nx=2)
    lo, hi = min(bars_y), max(bars_y) + BAR_H
    for net in ("outp", "outn"):
        x = line[net]
        d.box(MET2, x - 0.16, lo, x + 0.16, hi)
    for s in (-1, 1):
        d.box(MET3, s * (ROW_HALF + 0.5) - 0.2, lo, s * (ROW_HALF + 0.5) + 0.2, hi)
    return lo, hi


ROW_HALF = (2 * SD_END + 64 * 0.15 + 63 * SD_IN) / 2      # 15.505


def pmos_pair(d, ytb):
    """The PMOS pair with an n-tap strip under (at ytb) and over the rows, both on vdd. Its
    n-well is drawn by nmos_pair, as the lower side of the ring. Returns the top strip's
    bottom."""
    yp0 = snap(ytb + 0.41 + 0.4 + BAR_GAP + BAR_H)
    phi = pair_rows(d, yp0, PMOS_ROWS, PMOS_WF, PSDM, "vdd")[1]
    # n taps under and over the rows, every p diffusion within 15 um of one (LU.3)
    mb = d.tap(-ROW_HALF, ROW_HALF, ytb, "n")
    yt = snap(phi + 0.4)
    m = d.tap(-ROW_HALF, ROW_HALF, yt, "n")
    for s in (-1, 1):
        d.via1(s * (ROW_HALF + 0.5), mb[2])
        d.via2(s * (ROW_HALF + 0.5), mb[2])
        d.box(MET1, s * ROW_HALF, mb[2] - 0.165, s * (ROW_HALF + 0.7), mb[2] + 0.165)
        d.box(MET1, s * ROW_HALF, m[2] - 0.165, s * VDD_RAIL, m[2] + 0.165)
        d.via1(s * (ROW_HALF + 0.5), m[2])
        d.via2(s * (ROW_HALF + 0.5), m[2])
        d.box(MET3, s * (ROW_HALF + 0.5) - 0.2, mb[2] - 0.25, s * (ROW_HALF + 0.5) + 0.2, m[2] + 0.25)
        d.via1(s * VDD_RAIL, m[2])
        d.via2(s * VDD_RAIL, m[2])
    return yt


def nmos_pair(d, ytb, yt):
    """The NMOS pair in its isolated p-well over the PMOS pair, whose top n-tap strip is at yt.

    The p-well is the hole of an n-well ring over deep n-well; the ring's lower side is the PMOS
    n-well itself, which starts at ytb - 0.4. p taps under and over the rows tie the p-well to the
    pair's source lines (tail), and an n-tap strip in the ring's upper side ties it to vdd.
    Returns the top of the rows' upper bar and the top of the ring."""
    hole0 = snap(yt + 0.41 + 1.4)
    ytap0 = snap(hole0 + 0.4)
    yn0 = snap(ytap0 + 0.41 + 0.3 + BAR_H + BAR_GAP)
    hi = pair_rows(d, yn0, NMOS_ROWS, NMOS_WF, NSDM, "tail", first_flip=True)[1]
    ytap1 = snap(hi + 0.3)
    hole1 = snap(ytap1 + 0.41 + 0.4)
    for y in (ytap0, ytap1):
        m = d.tap(-ROW_HALF, ROW_HALF, y, "p")
        for s in (-1, 1):
            d.box(MET1, s * ROW_HALF, m[2] - 0.165, s * (ROW_HALF + 0.7), m[2] + 0.165)
            d.via1(s * (ROW_HALF + 0.5), m[2])
            d.via2(s * (ROW_HALF + 0.5), m[2])
    # wells
    ring = HOLE_HALF + DNW_IN + RING_OUT
    d.box(DNWELL, -HOLE_HALF - DNW_IN, hole0 - DNW_IN, HOLE_HALF + DNW_IN, hole1 + DNW_IN)
    top = snap(hole1 + DNW_IN + RING_OUT)
    d.box(NWELL, -ring, ytb - 0.4, ring, hole0)
    d.box(NWELL, -ring, hole1, ring, top)
    for s in (-1, 1):
        d.box(NWELL, s * HOLE_HALF, hole0, s * ring, hole1)
    # ring tap on vdd
    ynt = snap(hole1 + 0.5)
    m = d.tap(-ring + 0.3, ring - 0.3, ynt, "n")
    d.box(MET1, -VDD_RAIL, m[2] - 0.165, VDD_RAIL, m[2] + 0.165)
    for s in (-1, 1):
        d.via1(s * VDD_RAIL, m[2])
        d.via2(s * VDD_RAIL, m[2])
    # the source lines run from the lower p tap up to the tail
    for s in (-1, 1):
        d.box(MET3, s * (ROW_HALF + 0.5) - 0.2, ytap0 - 0.045, s * (ROW_HALF + 0.5) + 0.2, top)
    return hi, top


def tail_rows(d, y0):
    """The tail: rows of TAIL_NF fingers, each with its gate bar (nbias) on top and a p tap on vss
    under the row and over the bar, the first tap at y0. Columns alternate tsrc and tail, each
    net joined by four met2 straps a row to met3 lines at both ends: tail lines that come up from
    the pair's source lines, and tsrc lines that go on up to the resistors. A met3 trunk on the
    axis takes tsrc up the middle too. Returns the top tap's top, the gate bars and the lowest
    tsrc strap."""
    nf, wf, l = TAIL_NF, TAIL_WF, TAIL_L
    cols = ["tsrc" if i % 2 == 0 else "tail" for i in range(nf + 1)]
    nets = ["tsrc", "tail"] * 4
    offsets = [snap(wf / 2 + (k - 3.5) * 1.9) for k in range(8)]
    # two rows sharing a bar would leave the diffusion by the bar 15.5 um from a tap (LU.2)
    taps, bars, straps = [y0], [], {"tsrc": [], "tail": []}
    for _ in range(TAIL_ROWS):
        yb = snap(taps[-1] + 0.41 + 0.4)
        row = d.row(0.0, yb, nf, wf, l, cols, ["t"] * nf, list(zip(nets, offsets)), NSDM)
        for net, dy in zip(nets, offsets):
            yc = snap(yb + dy)
            x = TAIL_LINE if net == "tail" else TSRC_LINE
            d.box(MET2, -x - 0.185, yc - STRAP_H / 2, x + 0.185, yc + STRAP_H / 2)
            for s in (-1, 1):
                d.via2(s * x, yc)
            if net == "tsrc":
                d.via2(0.0, yc, nx=2)
            straps[net].append(yc)
        bars.append(row["bars"]["t"])
        taps.append(snap(row["bars"]["t"][2] + BAR_H + 0.3))
    for y in taps:
        d.tap(-TAIL_HALF, TAIL_HALF, y, "p")
        d.box(MET1, -VSS_RAIL, y + 0.04, VSS_RAIL, y + 0.37)
        for s in (-1, 1):
            d.via1(s * VSS_RAIL, y + 0.205)
            d.via2(s * VSS_RAIL, y + 0.205)
    # tail lines from the pair's source lines, which turn out to them at the first tap
    for s in (-1, 1):
        d.box(MET3, s * (ROW_HALF + 0.3), y0, s * (TAIL_LINE + 0.4), y0 + 0.6)
        d.box(MET3, s * (ROW_HALF + 0.3), y0 - 0.6, s * (ROW_HALF + 0.7), y0 + 0.6)
        d.box(MET3, s * (TAIL_LINE - 0.4), y0, s * (TAIL_LINE + 0.4), max(straps["tail"]) + 0.25)
    # gate bars to the nbias line
    for _, bx1, by in bars:
        d.box(MET1, bx1 - 0.6, by, NBIAS_LINE + 0.2, by + BAR_H)
        d.via1(NBIAS_LINE, by + BAR_H / 2)
    return taps[-1] + 0.41, bars, min(straps["tsrc"])


def degeneration(d, y0, y_tsrc):
    """The eight degeneration resistors as two rows of four, lying along x. The heads face each
    other in pairs of one net across the rows: tsrc at both ends and on the axis, vss between.
    Each column of heads is one stack of li, met1, met2 and met3 with cuts over every head; the
    tsrc columns join the tsrc lines and the trunk, which start at y_tsrc, and the vss columns
    rise into a met3 bar across the cell that meets both vss rails. Returns the bar's top."""
    total = DEGEN_L + 2 * 2.08
    xs = [-2 * total - 1.5 * DEGEN_GAP, -total - 0.5 * DEGEN_GAP, 0.5 * DEGEN_GAP,
          total + 1.5 * DEGEN_GAP]
    ys = [y0, snap(y0 + DEGEN_W + 0.6)]
    heads = []
    for y in ys:
        for x in xs:
            heads.append((d.wide_resistor(x, y, DEGEN_L, DEGEN_W), y))
    x0, x1 = xs[0], xs[-1] + total
    y1 = ys[-1] + DEGEN_W
    d.box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    d.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    d.box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # columns of heads, left to right: tsrc, vss, tsrc, vss, tsrc
    edges = [x0, x0 + 2.08]
    for k in range(3):
        edges += [xs[k] + total - 2.08, xs[k + 1] + 2.08]
    edges += [x1 - 2.08, x1]
    columns = [(edges[2 * k], edges[2 * k + 1], "tsrc" if k % 2 == 0 else "vss") for k in range(5)]
    bar0 = snap(y1 + 0.8)
    for cx0, cx1, net in columns:
        top = bar0 + 1.0 if net == "vss" else y1
        d.box(MET1, cx0, y0, cx1, y1)
        d.box(MET2, cx0, y0, cx1, y1)
        d.box(MET3, cx0, y0, cx1, top)
    for ((ha, hb), y) in heads:
        for hx0, hx1 in (ha, hb):
            d.cuts(MCON, 0.17, 0.19, hx0 + 0.1, y + 0.1, hx1 - 0.1, y + DEGEN_W - 0.1)
            d.cuts(VIA1, 0.15, 0.17, hx0 + 0.1, y + 0.1, hx1 - 0.1, y + DEGEN_W - 0.1)
            d.cuts(VIA2, 0.2, 0.2, hx0 + 0.15, y + 0.15, hx1 - 0.15, y + DEGEN_W - 0.15)
    # tsrc: the outer columns reach the tsrc lines, the middle one the trunk
    for s in (-1, 1):
        d.box(MET3, s * (x1 - 2.08), y0, s * (TSRC_LINE + 0.4), y1)
        d.box(MET3, s * (TSRC_LINE - 0.4), y_tsrc - 0.25, s * (TSRC_LINE + 0.4), y1)
    d.box(MET3, -0.5, y_tsrc - 0.25, 0.5, y0)
    # vss bar
    d.box(MET3, -VSS_RAIL - RAIL_W / 2, bar0, VSS_RAIL + RAIL_W / 2, bar0 + 2.0)
    return bar0 + 2.0


def enable(d, y0):
    """The clamp of the tail's gate (nbias) and the inverter of en at the right, over a p tap at
    y0, where the nbias line from the tail's bars ends. Returns the inverter's top."""
    xc1, xc2 = 19.6, 20.85
    yc = snap(y0 + 0.8)
    # the tail's taps lie over 15 um away (LU.2)
    m = d.tap(17.0, 21.2, y0, "p")
    to_rail(d, 21.2, m[2], VSS_RAIL)
    clamp = d.row(xc1, yc, 1, 1.0, 0.15, ["nbias", "vss"], ["t"], [], NSDM, bar_ext=(0.3, 0.3))
    cbx0, cbx1, cby = clamp["bars"]["t"]

    # the inverter of en rises from its own bar, right of and above the clamp's
    gx2 = snap(xc2 - 0.075)
    eby = snap(cby + BAR_H + 0.4)
    d.gate_bar(gx2 - 0.3, gx2 + 0.45, eby)
    inv = inverter(d, gx2, eby + BAR_H, snap(eby + BAR_H + 0.25))

    # nbias: the line turns in under the clamp to its drain
    xt = clamp["cols"][0]
    d.via1(xt, yc + 0.5)
    d.box(MET2, xt - 0.16, y0 - 0.16, xt + 0.16, yc + 0.5 + 0.2)
    d.box(MET2, xt - 0.16, y0 - 0.16, NBIAS_LINE + 0.16, y0 + 0.16)

    # enb: the inverter's output down to the clamp's bar
    xo = inv["out_x"]
    d.box(MET1, cbx0, cby, xo + 0.2, cby + BAR_H)
    d.via1(xo, cby + BAR_H / 2)
    d.box(MET2, xo - 0.16, cby + BAR_H / 2 - 0.2, xo + 0.16, inv["out_y1"] + 0.16)

    # vss of the clamp and the inverter, vdd of the inverter
    to_rail(d, clamp["cols"][1], yc + 0.5, VSS_RAIL)
    to_rail(d, inv["vss"][0], inv["vss"][1], VSS_RAIL)
    to_rail(d, inv["vdd"][0], inv["vdd"][1], VDD_RAIL)

    # en leaves at the right edge
    d.box(MET1, gx2 - 0.3, eby, HALF - 0.1, eby + BAR_H)
    d.label(MET1, "en", HALF - 0.4, eby + BAR_H / 2)
    return inv["top"]


def draw():
    d = Drawing("dco_core")
    y = 0.3
    fixed_top, capm_top = fixed_band(d, y)
    band_floor = fixed_top + 0.5
    sources = []
    for bit in range(6):
        top, capm_top, inv = coarse_band(d, bit, band_floor, capm_top)
        sources.append(inv)
        band_floor = snap(top + 0.6)

    # vcm: one met2 line past every coarse inverter's p source, out at the right edge between
    # bit 0's supply lines
    y_port = snap(sources[0]["yn"] + 1.0)
    d.box(MET2, VCM_LINE - 0.16, y_port - 0.16, VCM_LINE + 0.16, sources[-1]["source"][1] + 0.16)
    d.via1(VCM_LINE, y_port)
    d.box(MET1, VCM_LINE, y_port - 0.165, HALF - 0.1, y_port + 0.165)
    d.label(MET1, "vcm", HALF - 0.4, y_port)

    # the pair: its met3 stays 1.34 clear of the last plate, its n-well 1.27 clear of the last
    # inverter's
    ytb = snap(max(band_floor + 1.1, capm_top + PLATE_GAP + 0.1))
    yt = pmos_pair(d, ytb)
    bus_top, ring_top = nmos_pair(d, ytb, yt)

    # tail, its resistors, the clamp and the en inverter; nbias is labelled on the top bar
    y_tail = snap(ring_top + 0.5)
    tail_top, bars, y_tsrc = tail_rows(d, y_tail)
    vss_bar = degeneration(d, snap(tail_top + 1.0), y_tsrc)
    by = bars[-1][2]
    d.box(MET1, NBIAS_LINE, by, HALF - 0.1, by + BAR_H)
    d.label(MET1, "nbias", HALF - 0.4, by + BAR_H / 2)
    y_clamp = snap(vss_bar + 0.5)
    d.box(MET2, NBIAS_LINE - 0.16, bars[0][2], NBIAS_LINE + 0.16, y_clamp + 0.16)
    top = snap(enable(d, y_clamp) + 0.6)

    rails(d, 0.0, top)
    # the met4 buses of the tank: outp left of the axis, outn right, over the plates' inner edges
    d.box(MET4, -BUS_OUT, 0.0, -PLATE_X, bus_top)
    d.box(MET4, PLATE_X, 0.0, BUS_OUT, bus_top)
    d.label(MET4, "outp", -BUS_MID, bus_top - 0.5)
    d.label(MET4, "outn", BUS_MID, bus_top - 0.5)
    d.label(MET3, "vss", -VSS_RAIL, 1.0)
    d.label(MET3, "vdd", -VDD_RAIL, 1.0)
    return d


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--png")
    args = ap.parse_args()
    d = draw()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(args.gds)
    box = d.cell.bbox()
    print(f"dco_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    if args.png:
        # the committed picture of the cell, in the kit's own layer colours
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(args.gds, True)
        props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
        view.load_layer_props(str(props))
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.png, 330, 1000)


if __name__ == "__main__":
    main()
