import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NET = """* dco_core, extracted by Magic
.subckt dco_core outp outn tail vdd vss
X0 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.6 as=0.9 ps=5.0 w=4.25 l=0.15
X1 tail outn outp vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.7 as=0.7 ps=4.6 w=4.25 l=0.15
X2 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.6 as=0.7 ps=4.6 w=4.25 l=0.15
X3 outn outp tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.6 as=0.7 ps=4.6 w=4.25 l=0.15
X4 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.6 as=0.7 ps=4.6 w=2.0 l=0.15
X5 outp outn sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
C0 outp vdd 1.2e-15
.ends dco_core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_on_the_same_nets_become_one_device_with_m():
    text, before, after = merge_fingers.merge(NET)
    assert (before, after) == (5, 3)
    first = devices(text)[0]
    assert first[1:5] == ["outp", "outn", "tail", "vss"]
    assert "m=3" in first and "mult=3" in first and "w=4.25" in first


def test_a_reversed_finger_adds_its_source_to_the_drain():
    first = dict(word.split("=") for word in devices(merge_fingers.merge(NET)[0])[0][6:])
    # drains on outp: 0.7, 0.7 (reversed X1's as) and 0.7; sources on tail: 0.9, 0.8, 0.7
    assert float(first["ad"]) == pytest.approx(0.7)
    assert float(first["as"]) == pytest.approx(0.8)
    assert float(first["ps"]) == pytest.approx((5.0 + 4.7 + 4.6) / 3)


def test_other_gate_or_width_stays_apart_and_passive_lines_pass_through():
    text = merge_fingers.merge(NET)[0]
    found = devices(text)
    assert ["outn", "outp", "tail"] == found[1][1:4] and "m=1" in found[1]
    assert "w=2" in found[2] and "m=1" in found[2]
    assert "X5 outp outn sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5" in text
    assert "C0 outp vdd 1.2e-15" in text
    assert text.index("XM2") < text.index(".ends")


@pytest.mark.parametrize("text, message", [
    ("", "no complete"),
    (NET.replace(".ends dco_core\n", ""), "no complete"),
    (NET.replace(" ps=5.0", ""), "has no ps"),
    (NET.replace("w=2.0", "w=two"), "not a number"),
    (NET.replace("ad=0.8", "nf=2 ad=0.8"), "cannot be merged"),
    (".subckt a x\nR1 x 0 1k\n.ends\n", "no transistors"),
])
def test_missing_or_garbled_input_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)
