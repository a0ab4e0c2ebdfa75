import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_measures_keep_the_last_value_of_each_name():
    text = "fmax = 3.5e9\nnoise line\nfmax = 3.25e9\n  tpd  =  8.9e-12 targ= 1e-10\n"
    found = spice.measures(text)
    assert found["fmax"] == pytest.approx(3.25e9)
    assert found["tpd"] == pytest.approx(8.9e-12)


@pytest.mark.parametrize("line", ["Error: no such vector v(out)", "error: unknown subckt x1",
                                  "doAnalyses: TRAN: Timestep too small; time = 1e-9",
                                  "fatal error in parser"])
def test_ngspice_failures_are_found(line):
    assert spice.ERROR.search(line)


@pytest.mark.parametrize("line", ["errors = 0", "wrong_decisions = 0", "error_pkpk_ps = 12.5"])
def test_figures_named_error_are_not_failures(line):
    assert not spice.ERROR.search(line)


def test_corner_header_follows_the_limits_file():
    header = spice.corner_header("ss_hot")
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header
    assert "parameters_fet_ff.spice" in spice.corner_header("ff_cold")


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header("nokit")


# the drawn core's extraction check (review R3)

SCHEMATIC_CORE = """* cells
.subckt dco_fine_bank outp outn vdd vss
cx outp vss 1f
.ends dco_fine_bank
.subckt dco_core outp outn vdd vss
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=272 l=0.15
xcfixa outp outn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends dco_core
"""

EXTRACTED_CORE = """* dco_core, extracted by Magic
.subckt dco_core outp outn vdd vss
X0 outp outn tail vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15
Cw0 outp vss 1.2e-15
Cw1 outp outn 3e-16
.ends
"""


def test_extraction_counts_the_wiring_capacitors():
    assert spice.require_extracted(EXTRACTED_CORE, "dco_core") == 2


def test_schematic_core_fails_even_beside_a_cell_with_capacitors():
    with pytest.raises(spice.SimulationError, match="extraction of its layout is missing"):
        spice.require_extracted(SCHEMATIC_CORE, "dco_core")


def test_subcircuit_is_found_by_name_not_by_position():
    lines = spice.subcircuit(SCHEMATIC_CORE, "dco_core")
    assert lines[0].startswith("xmn1") and len(lines) == 2
    assert spice.subcircuit(SCHEMATIC_CORE, "dco_fine_bank") == ["cx outp vss 1f"]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit dco_core"),
    (".subckt dco_core a b\nx1 a b r\n", "has no .ends"),
    (".subckt dco_core a b\n.ends\n", "is empty"),
    (EXTRACTED_CORE + EXTRACTED_CORE, "twice"),
])
def test_missing_or_garbled_netlist_fails(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.require_extracted(text, "dco_core")


def test_signoff_paths_come_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    assert spice.signoff_paths() == ("h.spice", "n.spice", "run")


def test_a_missing_or_empty_signoff_path_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_NETLIST, SIGNOFF_DIR not set"):
        spice.signoff_paths()
