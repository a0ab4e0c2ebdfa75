"""Top of the DCO's range with the drawn core: the extracted dco_core in the dco parent, the
fine bank and the bias as schematic, every coarse, fine and proportional bit at 0.

A command bench of signoff/dco_core.toml; it prints core.fmax_ghz at the corner that the
sign-off command sets. The frequency comes from the dco bench's own reading (a least-squares
period through every zero crossing of a settled window, trap's warping undone), so the two benches
read the same code in the same way. A second run reads the supply current in oscillation at
coarse code 32 and prints it beside the gm/ID maps' prediction and their difference. The bench
fails when the netlist it is given holds the schematic of dco_core instead of its extraction.
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dco  # noqa: E402
import spice  # noqa: E402

SCHEMATIC = ("dco_fine_bank", "dco_bias")

# the gm/ID maps' supply current in oscillation, tail and 0.2 mA of bias (model/gmid.py, the
# pick at 1.5 nH; doc/blocks/dco.rst)
MAP_CURRENT_MA = 4.57

# supply current in oscillation at coarse code 32, fine at mid and four proportional units on, as
# the maps' comparison on the schematic read it (dco_start_tb.sp): 45 to 60 ns after a start
# from a 10 mV imbalance, the enable and code lines through about half a kilohm of kit poly.
# The enable is high from the operating point, because the bias's filtered tail gate takes about
# 1.5 us to charge from en (benches/dco_bias_tb.sp shows that start). The tail starts at its mean
# in oscillation, or the growing tank moves the tail's gate charge onto the filtered nbias.
CURRENT_DECK = """dco supply current in oscillation, drawn core
.include header.spice
.include cells.spice
.include cells/dco.spice
vsupply vdd 0 {vdd}
vsupplyn vss 0 0
vlow lo 0 0
vhigh hi 0 {vdd}
xrc5 hi c5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrlo lo c0 vss sky130_fd_pr__res_high_po w=0.69 l=1
xdco outp outn c0 c0 c0 c0 c0 c5 c0 c0 c0 c0 c0 c0 c0 hi hi hi hi hi c0 c0 c0 c0 en vdd vss dco
ven enx 0 {vdd}
xren enx en vss sky130_fd_pr__res_high_po w=0.69 l=1
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ic v(outp)=0.905 v(outn)=0.895 v(xdco.xcore.tail)={tail}
.options method=trap
.control
tran 5p 60n 0 5p
meas tran isupply avg i(vsupply) from=45n to=60n
meas tran swing pp v(outp) from=45n to=60n
let current_ma = -isupply * 1000
print current_ma swing
.endc
.end
"""


def supply_current(folder):
    """Supply current (mA) of the DCO in oscillation and the peak-to-peak swing of outp (V)."""
    path = Path(folder) / "current.sp"
    path.write_text(CURRENT_DECK.replace("{tail}", f"{dco.FIRST_TAIL:g}"))
    found = spice.measures(spice.run(path, folder, timeout=1800))
    try:
        current, swing = found["current_ma"], found["swing"]
    except KeyError as missing:
        raise dco.MeasurementError(f"current.sp printed no {missing.args[0]}") from None
    if not 0.5 < current < 50 or swing < 0.4:
        raise dco.MeasurementError(f"the DCO did not oscillate: {current:.3g} mA, {swing:.3g} V pp")
    return current, swing


def main():
    try:
        header, netlist, folder = spice.signoff_paths()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    try:
        text = Path(netlist).read_text()
        spice.require_extracted(text, "dco_core")
        # the configuration holds dco_core alone: the fine bank and the bias join as schematic
        combined = Path(folder) / "core_cells.spice"
        Path(folder).mkdir(parents=True, exist_ok=True)
        combined.write_text(text + "".join((spice.ROOT / "cells" / f"{cell}.spice").read_text()
                                           for cell in SCHEMATIC))
        spice.run_folder(folder, header=header, netlist=combined)
        found = dco.frequencies(folder, "fmax", [dco.Code(0, 0, 0)], dco.PRECISE)
        current, swing = supply_current(folder)
    except (spice.SimulationError, dco.MeasurementError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"# ngspice cpu {dco.child_cpu():.0f} s")
    print(f"fmax_ghz = {found[dco.Code(0, 0, 0)] / 1e9:.6g}")
    print(f"supply_ma = {current:.4g}")
    print(f"swing_pp_v = {swing:.4g}")
    print(f"map_current_ma = {MAP_CURRENT_MA:.4g}")
    print(f"map_current_error_pct = {(current - MAP_CURRENT_MA) / MAP_CURRENT_MA * 100:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
