import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import block  # noqa: E402
import spice  # noqa: E402

NETLIST = """* cells
.subckt clk_buf inp inn en out vdd vss
x1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.SUBCKT div_buf inp inn out vdd vss
.ends
"""

DECK = """clk_buf bench
.include header.spice
.include cells/clk_buf.spice
.include cells/div_buf.spice
.include cells/dco.spice
.end
"""


def test_cells_of_the_netlist_come_from_it_once_and_parents_stay():
    text = block.signoff_deck(DECK, NETLIST)
    lines = text.splitlines()
    assert lines.count(".include cells.spice") == 1
    assert ".include cells/clk_buf.spice" not in text and ".include cells/div_buf.spice" not in text
    assert ".include cells/dco.spice" in lines and ".include header.spice" in lines


def test_a_deck_that_includes_no_cell_of_the_netlist_fails():
    with pytest.raises(spice.SimulationError):
        block.signoff_deck(".include header.spice\n.include cells/dco.spice\n", NETLIST)


def test_outside_the_sign_off_command_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert block.main(["benches/clk_buf_tb.sp"]) == 1
