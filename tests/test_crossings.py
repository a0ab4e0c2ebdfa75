import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import spice  # noqa: E402


def test_crossings_span_both_supplies_both_temperatures_and_the_passives():
    found = spice.crossings()
    assert len(found) == 20
    cold = found["ss_1v71_m40_high"]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"], cold["cap"]) == ("ss", 1.71, -40, "high", "high")
    assert found["ff_1v89_125_low"]["res"] == "low" and "res" not in found["tt_1v71_125"]
    assert {c["vdd"] for c in found.values()} == {1.71, 1.89}
    assert {c["temp"] for c in found.values()} == {-40, 125}


def test_a_crossing_gets_its_own_header():
    header = spice.corner_header("ss_1v71_m40_high")
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp -40" in header and ".param vdd=1.71" in header
    assert ".temp 125" in spice.corner_header("ff_1v71_125_low")


BUFFER = {name: 50.2 for name in crossings.EXPECTED["clk_buf_tb"]}


def test_a_clean_buffer_run_is_met():
    assert crossings.judge("clk_buf_tb", BUFFER) == []


@pytest.mark.parametrize("value", [46.9, 53.1, 0.0, 100.0])
def test_a_duty_cycle_outside_47_to_53_is_a_miss(value):
    misses = crossings.judge("clk_buf_tb", {**BUFFER, "duty_a0p5": value})
    assert len(misses) == 1 and "duty_a0p5" in misses[0]


def test_a_figure_that_the_deck_did_not_print_is_a_miss():
    figures = dict(BUFFER)
    del figures["duty_nominal"]
    assert crossings.judge("clk_buf_tb", figures) == ["duty_nominal missing"]


def test_still_cases_must_not_toggle_and_running_ones_must_give_every_edge():
    figures = {name: 0 for name in crossings.EXPECTED["clk_buf_start_tb"] if name.startswith("toggles_")}
    for case in ("growing", "enable_running", "nominal", "swing_0p5"):
        figures[f"toggles_{case}"] = 320
        figures[f"duty_{case}"] = 50.8
    assert crossings.judge("clk_buf_start_tb", figures) == []
    assert crossings.judge("clk_buf_start_tb", {**figures, "toggles_still_on": 2})
    assert crossings.judge("clk_buf_start_tb", {**figures, "toggles_nominal": 124})
    assert crossings.judge("clk_buf_start_tb", {**figures, "toggles_swing_0p4": 124}) == []


def test_a_bad_deck_or_job_count_stops_before_any_run(tmp_path):
    assert crossings.main(["nokit_tb.sp", "--jobs", "2", "--record", str(tmp_path / "r.txt")]) == 2
    assert crossings.main(["benches/clk_buf_tb.sp", "--jobs", "0", "--record", str(tmp_path / "r.txt")]) == 2
