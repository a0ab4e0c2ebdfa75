import math

import numpy as np
import pytest

import blocks

TANK = 1 / 3.2e9
REFERENCE = 10e-9
CLOCK = 40e-9 + REFERENCE * np.arange(11)


def repeated(step, bump, width=0.4e-9, delay=0.3e-9, tank=TANK, stop=150.1e-9):
    """Tank edges and their shift from a kick at every clock edge: a settled step and a bump
    that decays, both starting delay after the edge."""
    edges = 1e-9 + tank * np.arange(int((stop - 1e-9) / tank))
    shift = np.zeros_like(edges)
    for edge in CLOCK:
        lag = edges - edge - delay
        after = lag >= 0
        shift[after] += step * (1 - np.exp(-lag[after] / width)) + bump * np.exp(
            -lag[after] / width) * lag[after] / width
    return edges, shift


@pytest.mark.parametrize("step, bump", [(2e-15, 0.0), (-0.5e-15, 3e-15), (0.0, -1e-15)])
def test_repeating_kick_gives_its_step_and_shape(step, bump):
    edges, shift = repeated(step, bump)
    found_step, phase, shape, line = blocks.repeat_kick(edges, shift, CLOCK)
    assert found_step == pytest.approx(step, abs=1e-19)
    assert np.all(np.diff(phase) > 0) and 0 <= phase[0] and phase[-1] < 1
    assert np.mean(shape) == pytest.approx(0.0, abs=1e-21)

    # the shape against the same kick built for all time, less its ramp
    lag = phase * REFERENCE
    expected = np.zeros_like(lag)
    for cycles in range(8):
        later = lag + cycles * REFERENCE - 0.3e-9
        after = later >= 0
        expected[after] += (step * (1 - np.exp(-later[after] / 0.4e-9))
                            + bump * np.exp(-later[after] / 0.4e-9) * later[after] / 0.4e-9)
    expected -= step * phase
    expected -= expected.mean()
    assert shape == pytest.approx(expected, abs=0.02e-15)

    # the line is the sideband of the fundamental, resolved well above its floor
    fundamental = abs(np.mean(expected * np.exp(-2j * math.pi * phase)))
    assert line.dbc == pytest.approx(20 * math.log10(2 * math.pi * 3.2e9 * fundamental), abs=0.3)
    assert line.floor_dbc < line.dbc - 40


def test_repeating_kick_of_a_sawtooth():
    edges, shift = repeated(1e-15, 0.0, width=1e-12)
    step, phase, shape, line = blocks.repeat_kick(edges, shift, CLOCK)
    assert np.ptp(shape) == pytest.approx(1e-15, rel=0.05)
    assert line.dbc == pytest.approx(20 * math.log10(3.2e9 * 1e-15), abs=0.2)


def test_repeating_kick_takes_out_a_slow_drift():
    # a frequency that drifts through the window leaves the line of the kick alone
    edges, shift = repeated(0.0, 3e-15)
    drifted = shift - 2e-15 * ((edges - 40e-9) / REFERENCE) ** 2
    step, phase, shape, line = blocks.repeat_kick(edges, drifted, CLOCK)
    plain = blocks.repeat_kick(edges, shift, CLOCK)[3]
    assert line.dbc == pytest.approx(plain.dbc, abs=0.1)


@pytest.mark.parametrize("case", ["few", "uneven", "nan", "lengths", "sparse"])
def test_repeating_kick_of_bad_input_fails(case):
    edges, shift = repeated(1e-15, 0.0)
    clock = CLOCK
    if case == "few":
        clock = CLOCK[:5]
    elif case == "uneven":
        clock = CLOCK.copy()
        clock[6] += 1e-9
    elif case == "nan":
        shift[200] = np.nan
    elif case == "lengths":
        shift = shift[:-1]
    elif case == "sparse":
        edges, shift = edges[::8], shift[::8]
    with pytest.raises(blocks.MeasurementError):
        blocks.repeat_kick(edges, shift, clock)


def test_held_clock_loads_once_then_holds_high_without_its_parameter():
    text = blocks.held_clock([40e-9, 50e-9], "register")
    assert text.startswith("pwl(0 0 1.950000e-09 0 2.050000e-09 {vdd} ")
    assert text.count("{vdd*(1-register)}") == 4
    points = text[4:-1].split()
    times = [float(word) for word in points[0::2]]
    assert times == sorted(times)
    assert times[3] == pytest.approx(35e-9 - 50e-12) and times[-1] == pytest.approx(50e-9 + 50e-12)


def test_data_sources_toggle_and_return():
    levels = {line: 0 for line in blocks.loop.CODE_LINES}
    levels["f3"] = 1
    text = blocks.data_sources(levels, {"f3": [70e-9, 40e-9], "p4": 55e-9})
    f3 = next(line for line in text.splitlines() if line.startswith("vfd3 "))
    assert f3 == ("vfd3 fd3_source 0 pwl(0 {vdd*1} 4.000000e-08 {vdd*1} 4.010000e-08 "
                  "{vdd*(1+toggle*-1)} 7.000000e-08 {vdd*(1+toggle*-1)} 7.010000e-08 {vdd*1})")
    p4 = next(line for line in text.splitlines() if line.startswith("vpd4 "))
    assert p4.endswith("5.500000e-08 {vdd*0} 5.510000e-08 {vdd*(0+toggle*1)})")


def test_kick_sequence_sets_and_clears_each_line_in_turn():
    start, toggled = blocks.kick_sequence(20)
    assert toggled[0::2] == ["p4"] + [f"f{bit}" for bit in range(8)]
    assert toggled[1::2] == toggled[0::2]
    assert start.fine == 0 and start.prop == 4


def test_update_instants_of_set_and_clear():
    time = np.arange(0, 80e-9, 2e-12)
    f0 = 1.8 * (np.clip((time - 12.35e-9) / 40e-12, 0, 1)
                - np.clip((time - 50.1e-9) / 40e-12, 0, 1))
    p4 = 1.8 * (np.clip((time - 20.2e-9) / 40e-12, 0, 1)
                - np.clip((time - 40.2e-9) / 40e-12, 0, 1))
    waves = {"time": time, "v(f0)": f0, "v(p4)": p4}
    found = blocks.update_instants(waves, ["f0", "p4", "p4", "f0"], 1.8)
    assert found == pytest.approx([12.37e-9, 20.22e-9, 40.22e-9, 50.12e-9], abs=1e-12)
    with pytest.raises(blocks.MeasurementError):
        blocks.update_instants(waves, ["f0", "p4", "p4"], 1.8)
    with pytest.raises(blocks.MeasurementError):
        blocks.update_instants(waves, ["p4", "f0", "p4", "f0"], 1.8)


def divided(time, shift=0.0, glitch=0.0):
    """div_out and div_outb of a 100 MHz divided clock with 40 ps edges rising 30 ps after each
    clock edge, with a glitch on div_out for 200 ps after each clock edge."""
    since = (time - CLOCK[0] - 30e-12 - shift) % REFERENCE
    distance = np.where(since < 0.75 * REFERENCE, np.minimum(since, REFERENCE / 2 - since),
                        since - REFERENCE)
    level = np.clip(0.5 + distance / 40e-12, 0, 1) * 1.8
    after = ((time - CLOCK[0]) % REFERENCE) < 200e-12
    return {"time": time, "v(div_out)": level + glitch * after, "v(div_outb)": 1.8 - level}


def test_kickback_on_the_divided_clock():
    time = np.arange(30e-9, 150e-9, 2e-12)
    still = divided(time)
    peak, shift, skew = blocks.kickback(divided(time, glitch=0.02), still, CLOCK, 1.8)
    assert peak == pytest.approx(0.02, rel=1e-6)
    assert shift == pytest.approx(-0.02 / (2 * 1.8 / 40e-12), rel=0.05)
    assert skew == pytest.approx(30e-12, abs=0.5e-12)
    peak, shift, skew = blocks.kickback(divided(time, shift=1.5e-12), still, CLOCK, 1.8)
    assert peak == pytest.approx(2 * 1.8 * 1.5e-12 / 40e-12, rel=0.05)
    assert shift == pytest.approx(1.5e-12, rel=0.02)
    with pytest.raises(blocks.MeasurementError):
        blocks.kickback(divided(time, shift=80e-12), still, CLOCK, 1.8)


def test_largest_line_change():
    time = np.arange(0, 20e-9, 1e-12)
    still = {"time": time, "v(f0)": np.zeros_like(time), "v(c1)": np.full_like(time, 1.8)}
    moved = {"time": time, "v(f0)": 1e-3 * (time > 12e-9), "v(c1)": 1.8 - 3e-3 * (time < 5e-9)}
    assert blocks.largest_difference(moved, still, ["v(f0)", "v(c1)"], 8e-9) == (
        pytest.approx(1e-3), "v(f0)")
    assert blocks.largest_difference(moved, still, ["v(f0)", "v(c1)"], 0.0) == (
        pytest.approx(3e-3), "v(c1)")
    with pytest.raises(blocks.MeasurementError):
        blocks.largest_difference(still, still, ["v(f0)"], 0.0)


def test_kicks_of_the_bench_spacing():
    # updates every 20 ns with the bench's settling time, gates settling with 2.2 ns
    updates = 40e-9 + blocks.KICK_SPACING * np.arange(4)
    kicks = [3e-15, -2e-15, 40e-15, -35e-15]
    drops = [2.7e-6, -2.7e-6, 30e-6, -30e-6]
    still = 1e-9 + TANK * np.arange(int(130e-9 / TANK))
    shift = np.zeros_like(still)
    for update, kick, drop in zip(updates, kicks, drops):
        after = np.clip(still - update, 0, None)
        shift += kick * (1 - np.exp(-after / 2.2e-9)) + drop * after
    found = blocks.kicks(*blocks.edge_shift(still + shift, still), updates)
    assert [result["kick"] for result in found] == pytest.approx(kicks, abs=0.5e-15)
    assert [result["slope"] for result in found] == pytest.approx(drops, rel=1e-3)
