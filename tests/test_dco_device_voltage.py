from pathlib import Path

import numpy as np
import pytest

import dco
from dco import Code, Device, MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PARENT = (CASES / "dco_voltage_parent.spice").read_text()
CELLS = (CASES / "dco_voltage_cells.spice").read_text()


def devices():
    return dco.rated_devices(CELLS, PARENT)


# netlist

def test_every_rated_transistor_is_found_with_its_nets_in_the_deck():
    found = {device.name: device for device in devices()}
    assert sorted(found) == ["xdco.xbias.xmdiode", "xdco.xcore.xm0", "xdco.xcore.xm1", "xdco.xcore.xm2",
                             "xdco.xcore.xm3", "xdco.xfine.xminvp0", "xdco.xfine.xmva0"]
    assert found["xdco.xcore.xm0"].nodes == ("outn", "outp", "vdd", "vdd")
    assert found["xdco.xcore.xm1"].nodes == ("vss", "xdco.nbias", "xdco.xcore.tail", "vss")
    assert found["xdco.xcore.xm2"].nodes == ("xdco.xcore.sa0", "c0", "xdco.xcore.sb0", "vss")
    assert found["xdco.xcore.xm3"].nodes == ("xdco.xcore.cb0", "c0", "xdco.vcm", "vdd")
    assert found["xdco.xfine.xmva0"].nodes == ("xdco.xfine.sd0", "xdco.xfine.ga", "xdco.xfine.sd0", "vss")
    assert found["xdco.xfine.xminvp0"].model == "sky130_fd_pr__pfet_01v8_hvt"


def test_a_transistor_with_three_nodes_fails():
    with pytest.raises(MeasurementError):
        dco.rated_devices((CASES / "dco_voltage_cells_three_nodes.spice").read_text(), PARENT)


def test_a_subcircuit_without_ends_fails():
    with pytest.raises(MeasurementError):
        dco.rated_devices((CASES / "dco_voltage_cells_no_ends.spice").read_text(), PARENT)


def test_a_cell_missing_from_the_netlist_fails():
    without_bias = CELLS[:CELLS.index(".subckt dco_bias")]
    with pytest.raises(MeasurementError):
        dco.rated_devices(without_bias, PARENT)


def test_an_unknown_transistor_model_fails():
    with pytest.raises(MeasurementError):
        dco.rated_devices(CELLS.replace("sky130_fd_pr__pfet_01v8_hvt", "nokit_pfet_01v8"), PARENT)


def test_the_tail_is_found_either_way_round():
    assert dco.tail_devices(CELLS) == ["@m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"]
    turned = CELLS.replace("XM1 vss nbias tail vss", "XM1 tail nbias vss vss")
    assert dco.tail_devices(turned) == ["@m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(MeasurementError):
        dco.tail_devices(CELLS.replace(" tail ", " tailx "))


def test_a_degenerated_tail_is_found_and_its_neighbours_are_not():
    degenerated = CELLS.replace("XM1 vss nbias tail vss", "XM1 a_7_9# nbias tail vss")
    assert dco.tail_devices(degenerated) == ["@m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(MeasurementError):
        dco.tail_devices(CELLS.replace("XM1 vss nbias tail vss", "XM1 vss enb tail vss"))


# record

def test_the_record_gives_its_known_worst_pair():
    table = dco.read_table(CASES / "dco_voltage_record.txt")
    worst = dco.device_stress(table, devices())
    assert worst.volts == pytest.approx(1.9, abs=1e-9)
    assert (worst.device, worst.pair) == ("xdco.xcore.xm2", "db")
    backwards = dco.device_stress(table, devices()[::-1])
    assert backwards == worst
    assert dco.junction_bias(table, devices()).volts == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["dco_voltage_record_garbled.txt", "dco_voltage_record_truncated.txt",
                                  "dco_voltage_record_missing.txt"])
def test_garbled_truncated_or_missing_record_fails(name):
    with pytest.raises(MeasurementError):
        dco.read_table(CASES / name)


def test_a_device_whose_node_was_not_saved_fails():
    table = dco.read_table(CASES / "dco_voltage_record.txt")
    del table["xdco.xfine.ga"]
    with pytest.raises(MeasurementError, match="xmva0"):
        dco.device_stress(table, devices())
    with pytest.raises(MeasurementError):
        dco.junction_bias(table, devices())


# worst pair

def waves(peaks):
    time = np.arange(161) * dco.STEP
    table = {"time": time, "vss": np.zeros_like(time)}
    phase = 2 * np.pi * 3.2e9 * time
    for node, (middle, swing) in peaks.items():
        table[node] = middle + swing * np.cos(phase)
    return table


def test_the_worst_pair_is_picked_in_either_order_and_either_sign():
    table = waves({"a": (1.0, 0.2), "b": (0.2, 0.0), "c": (1.9, 0.0), "d": (0.5, 0.3), "e": (0.0, 0.0)})
    first = Device("first", "sky130_fd_pr__nfet_01v8", ("a", "b", "a", "vss"))
    second = Device("second", "sky130_fd_pr__pfet_01v8", ("d", "e", "c", "c"))
    worst = dco.device_stress(table, [first, second])
    assert worst == dco.device_stress(table, [second, first])
    # gate at 0 V under a source at 1.9 V, so the sign of gate to source is negative
    assert worst.volts == pytest.approx(1.9, abs=1e-9)
    assert (worst.device, worst.pair) == ("second", "gs")
    lower = dco.device_stress(table, [first])
    assert lower.volts == pytest.approx(1.2, abs=1e-9) and lower.pair in ("db", "sb")


def test_a_forward_junction_shows_with_its_sign():
    table = waves({"n": (0.1, 0.4), "p": (1.6, 0.6), "rail": (1.8, 0.0)})
    nfet = Device("n", "sky130_fd_pr__nfet_01v8", ("n", "rail", "rail", "vss"))
    pfet = Device("p", "sky130_fd_pr__pfet_01v8", ("rail", "vss", "p", "rail"))
    assert dco.junction_bias(table, [nfet]).volts == pytest.approx(0.3, abs=1e-9)
    assert dco.junction_bias(table, [pfet]).volts == pytest.approx(0.4, abs=1e-9)
    both = dco.junction_bias(table, [pfet, nfet])
    assert both == dco.junction_bias(table, [nfet, pfet])
    assert (both.device, both.pair) == ("p", "sb")
    safe = Device("safe", "sky130_fd_pr__nfet_01v8", ("rail", "vss", "p", "vss"))
    assert dco.junction_bias(table, [safe]).volts == pytest.approx(-1.0, abs=1e-9)


def test_devices_are_grouped_by_the_cell_that_holds_them():
    groups = dco.cells_of(devices())
    assert sorted(groups) == ["xbias", "xcore", "xfine"]
    assert len(groups["xcore"]) == 4 and len(groups["xfine"]) == 2


def test_no_devices_fail():
    with pytest.raises(MeasurementError):
        dco.device_stress(waves({}), [])


# drift

def test_drift_lines_are_read_by_run_and_a_missing_one_fails():
    log = "drift 9 4.1e-03 -4.6e-03\nnoise\ndrift 8 3.9e-03 -4.3e-03\ndrift 10 4.4e-03 -4.9e-03\n"
    assert dco.read_drift(log, 8, 3) == [3.9e-3, 4.1e-3, 4.4e-3]
    with pytest.raises(MeasurementError):
        dco.read_drift(log.replace("drift 10 4.4e-03 -4.9e-03\n", ""), 8, 3)
    with pytest.raises(MeasurementError):
        dco.read_drift(log + "drift 11 garbled -4.9e-03\n", 8, 3)


def test_a_tail_current_that_failed_or_exceeds_the_supply_fails():
    with pytest.raises(MeasurementError):
        dco.read_drift("drift 8 0 -4.3e-03\n", 8, 1)
    with pytest.raises(MeasurementError):
        dco.read_drift("drift 8 0.37 -4.3e-03\n", 8, 1)
    with pytest.raises(MeasurementError):
        dco.read_drift("drift 8 3.9e-03\n", 8, 1)


def test_figures_name_the_temperatures_and_keep_the_worst_code():
    high = dco.Stress(1.62, "xdco.xcore.xm2", "db")
    low = dco.Stress(1.41, "xdco.xfine.xmva7", "gs")
    stresses = [(low, "0/0/0"), (high, "63/255/8")]
    junctions = [(dco.Stress(-0.2, "a", "db"), "0/0/0"), (dco.Stress(-0.1, "b", "sb"), "63/255/8")]
    drift = {-40: (3.1e-3, 3.25e9), 27: (4.4e-3, 3.2e9), 125: (5.9e-3, 3.1e9)}
    values, notes = dco.extremes_figures(devices(), stresses, junctions, drift)
    assert values["max_device_v"] == 1.62
    assert values["tail_ma_m40"] == pytest.approx(3.1) and values["tail_ma_125"] == pytest.approx(5.9)
    assert values["f_ghz_27"] == pytest.approx(3.2)
    assert "xdco.xcore.xm2" in notes[0] and "63/255/8" in notes[0]
    assert "-0.100" in notes[1]
    assert dco.extremes_figures(devices(), stresses[::-1], junctions[::-1], drift)[0] == values


def test_stress_codes_span_both_band_ends_fine_ends_and_units():
    assert len(set(dco.STRESS_CODES)) == 8
    assert {(code.coarse, code.fine, code.prop) for code in dco.STRESS_CODES} >= {
        (0, 0, 0), (63, 255, 8), (0, 255, 8), (63, 0, 0)}
    assert Code(32, 128) == dco.DRIFT_CODE


def test_the_stress_bench_reports_no_drift_and_the_dco_bench_no_device_voltage():
    stresses = [(dco.Stress(1.62, "xdco.xcore.xm2", "db"), "63/255/8")]
    junctions = [(dco.Stress(-0.1, "b", "sb"), "63/255/8")]
    drift = {-40: (3.1e-3, 3.25e9), 27: (4.4e-3, 3.2e9), 125: (5.9e-3, 3.1e9)}
    stress_only, _ = dco.extremes_figures(devices(), stresses, junctions, {})
    assert stress_only == {"max_device_v": 1.62}
    drift_only, notes = dco.extremes_figures(devices(), [], [], drift)
    assert "max_device_v" not in drift_only and drift_only["tail_ma_27"] == pytest.approx(4.4)
    with pytest.raises(MeasurementError):
        dco.extremes_figures(devices(), [], [], {})


def test_a_deck_with_neither_stress_codes_nor_temperatures_fails():
    with pytest.raises(MeasurementError):
        dco.extremes_deck("none", [], [], codes=(), temperatures=())


def test_the_stress_deck_holds_only_the_stress_codes():
    device = dco.Device("xdco.xcore.xm1", "sky130_fd_pr__nfet_01v8", ("outp", "outn", "xdco.xcore.tail", "0"))
    text, runs = dco.extremes_deck("stress", [device], ["@m.xdco.xcore.xm1[id]"], temperatures=())
    assert len(runs) == len(dco.STRESS_CODES) and "drift" not in text
    text, runs = dco.extremes_deck("drift", [device], ["@m.xdco.xcore.xm1[id]"], codes=())
    assert len(runs) == len(dco.TEMPERATURES) and "v(xdco.xcore.tail)" not in text.split("save", 1)[1].split("\n")[0]
