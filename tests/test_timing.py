import pytest

from flow.timing.timing import FlowError, levels_from_early, parse_endpoints, parse_report

PATH = """Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
   Delay     Time   Description
   5.000    5.000   clock clk (fall edge)
   0.400    5.400 v a/Q (sky130_fd_sc_hd__dfrtn_1)
            7.250   data arrival time
  10.000   10.000   clock clk (rise edge)
            9.845   data required time
            2.595   slack (MET)
"""

TABLE = """max_delay/setup group {name}
Endpoint                                Delay    Delay    Slack
x/D (sky130_fd_sc_hd__dfrtp_1)    9.845   12.000   -2.155 (VIOLATED)
y/D (sky130_fd_sc_hd__dfrtp_1)    9.845    3.000    6.845 (MET)
"""


def report(groups=("reference", "half_cycle", "d8", "divided", "recovery"), path=PATH):
    text = "".join(f"group {name}\n{path}" for name in groups)
    endpoints = "".join(TABLE.format(name=name) for name in ("clk", "d8", "div_out"))
    return text + f"group endpoints\n{endpoints}group end\n"


def test_half_cycle_path_counts_from_its_falling_launch():
    paths, endpoints = parse_report(report())
    assert paths["half_cycle"]["path"] == pytest.approx(2.25)
    assert paths["half_cycle"]["slack"] == pytest.approx(2.595)
    assert (paths["d8"]["start"], paths["d8"]["end"]) == ("a", "b")
    assert endpoints["clk"] == (2, 1)


def test_violated_slack_keeps_its_sign():
    paths, _ = parse_report(report(path=PATH.replace("2.595   slack (MET)",
                                                     "-2.595   slack (VIOLATED)")))
    assert paths["reference"]["slack"] == pytest.approx(-2.595)


@pytest.mark.parametrize("text", [
    report(groups=("reference", "half_cycle", "d8", "divided")),
    report().replace("group end\n", ""),
    report(path=PATH.replace("data arrival time", "arrival")),
    report().replace("max_delay/setup group d8", "max_delay/setup group other"),
    "",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        parse_report(text)


def test_endpoint_table_without_rows_fails():
    with pytest.raises(FlowError):
        parse_endpoints("max_delay/setup group clk\nEndpoint Delay Delay Slack\n")


def netlist(chain):
    """early through chain inverters into a flop q, and straight into a flop r."""
    cells = {f"g{index}": {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
                           "connections": {"A": [2 + index], "Y": [3 + index]}}
             for index in range(chain)}
    cells["q"] = {"type": "$_DFF_P_", "connections": {"D": [2 + chain], "Q": [100]}}
    cells["r"] = {"type": "$_DFF_P_", "connections": {"D": [2], "Q": [101]}}
    return {"modules": {"pll_ctrl": {
        "ports": {"early": {"direction": "input", "bits": [2]}},
        "cells": cells,
        "netnames": {"q": {"bits": [100]}, "r": {"bits": [101]}}}}}


def test_levels_count_every_gate_from_early():
    assert levels_from_early(netlist(5)) == {"q": 5, "r": 0}
    assert levels_from_early(netlist(1)) == {"q": 1, "r": 0}


def test_early_reaching_no_flop_fails():
    design = netlist(2)
    design["modules"]["pll_ctrl"]["ports"]["early"]["bits"] = [50]
    with pytest.raises(FlowError):
        levels_from_early(design)
