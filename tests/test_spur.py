import math

import numpy as np
import pytest

from model import loop
from model.loop import (REFERENCE, TARGET, Kicks, Repeat, kick_shift, measured_kicks, parameters,
                        phase_grid, repeat_of, simulate)
from model.spectrum import cycle_line, folded_edges, folded_grid, folded_samples

POINTS = 64
CARRIER = 3.2e9
BASE = dict(fine_step=74e3, unit_step=8.5e3, balance=42e-12, sigma=0.0, start_error=100e-12)


def grid(cycles, first=0):
    return ((first + np.arange(cycles))[:, None] * REFERENCE
            + np.arange(POINTS)[None, :] * REFERENCE / POINTS).ravel()


def sideband(amplitude):
    """dBc of each first sideband of a cosine of excess edge time of the given amplitude."""
    return 20 * math.log10(2 * math.pi * CARRIER * amplitude / 2)


def sawtooth(step, phase):
    """A step once a cycle at phase 0.1, less the ramp that the loop leaves, zero mean."""
    shape = step * ((phase >= 0.1) - phase)
    return shape - shape.mean()


# line and floor of the fold

@pytest.mark.parametrize("cycles", [512, 4096])
def test_known_periodic_kick_gives_its_line_at_two_lengths(cycles):
    times = grid(cycles)
    kick = 0.4e-15 * np.cos(2 * math.pi * times / REFERENCE + 1.1)
    noise = np.random.default_rng(5).normal(0.0, 2e-15, times.size)
    line = folded_grid(times, kick + noise, REFERENCE, CARRIER, POINTS)
    assert line.dbc == pytest.approx(sideband(0.4e-15), abs=0.5)
    assert line.floor_dbc < line.dbc - 10
    assert line.cycles == cycles


def test_sawtooth_line_is_its_fundamental():
    # a step s repeated every cycle and taken out by the loop has |c1| = s / (2 pi)
    times = grid(256)
    values = sawtooth(1e-15, (times / REFERENCE) % 1)
    line = folded_grid(times, values, REFERENCE, CARRIER, POINTS)
    assert line.dbc == pytest.approx(20 * math.log10(CARRIER * 1e-15), abs=0.05)


def test_white_noise_line_falls_with_the_record_and_the_floor_follows():
    sigma = 1e-13
    powers = {}
    floors = {}
    for cycles in (256, 4096):
        lines = [folded_grid(grid(cycles), np.random.default_rng([cycles, seed]).normal(
            0.0, sigma, cycles * POINTS), REFERENCE, CARRIER, POINTS) for seed in range(128)]
        powers[cycles] = np.mean([10 ** (line.dbc / 10) for line in lines])
        floors[cycles] = np.mean([10 ** (line.floor_dbc / 10) for line in lines])
        expected = 20 * math.log10(2 * math.pi * CARRIER * sigma / math.sqrt(POINTS * cycles))
        assert 10 * math.log10(floors[cycles]) == pytest.approx(expected, abs=0.5)
        assert 10 * math.log10(powers[cycles]) == pytest.approx(expected, abs=1.5)
    fall = 10 * math.log10(powers[256] / powers[4096])
    assert fall == pytest.approx(10 * math.log10(16), abs=1.5)
    assert 10 * math.log10(floors[256] / floors[4096]) == pytest.approx(10 * math.log10(16),
                                                                         abs=0.5)


def test_slow_wander_raises_the_floor():
    # a random walk ties neighbouring cycles together, which the batch means see
    cycles = 2048
    rng = np.random.default_rng(9)
    coefficients = np.cumsum(rng.normal(0.0, 1e-16, cycles)) * (1 + 1j)
    line = cycle_line(coefficients, CARRIER)
    independent = math.sqrt(np.sum(np.abs(coefficients - coefficients.mean()) ** 2)
                            / (cycles * (cycles - 1)))
    assert line.floor_dbc > 20 * math.log10(2 * math.pi * CARRIER * independent) + 10


@pytest.mark.parametrize("case", ["short", "partial", "nan", "shifted", "uneven", "lengths"])
def test_fold_of_a_bad_grid_fails(case):
    times = grid(64)
    values = np.zeros(times.size)
    if case == "short":
        times, values = grid(8), np.zeros(8 * POINTS)
    elif case == "partial":
        times, values = times[:-3], values[:-3]
    elif case == "nan":
        values[100] = np.nan
    elif case == "shifted":
        times = times + 0.3 * REFERENCE
    elif case == "uneven":
        times = times.copy()
        times[70] += REFERENCE / POINTS / 3
    elif case == "lengths":
        values = values[:-POINTS]
    with pytest.raises(ValueError):
        folded_grid(times, values, REFERENCE, CARRIER, POINTS)


# fold of crossing instants

def tank_edges(cycles, frequency, amplitude, phase=0.0, jitter=0.0, seed=1):
    """Rising crossings of a tank at frequency whose edges carry a 100 MHz cosine."""
    count = int(cycles * REFERENCE * frequency)
    ideal = 1.3e-9 + np.arange(count) / frequency
    shift = amplitude * np.cos(2 * math.pi * ideal / REFERENCE + phase)
    return ideal + shift + np.random.default_rng(seed).normal(0.0, jitter, count)


@pytest.mark.parametrize("frequency", [3.2e9, 3.1969e9])
def test_folded_edges_give_the_line_of_a_held_code_run(frequency):
    edges = tank_edges(40, frequency, 2e-15, phase=0.4, jitter=5e-15)
    line = folded_edges(edges, REFERENCE, CARRIER)
    assert line.dbc == pytest.approx(sideband(2e-15), abs=0.5)
    assert line.floor_dbc < line.dbc - 6

    # the carrier defaults to the fitted frequency of the edges
    assert folded_edges(edges, REFERENCE).dbc == pytest.approx(
        line.dbc + 20 * math.log10(frequency / CARRIER), abs=0.02)


def test_folded_edges_of_a_sawtooth_and_of_noise():
    frequency = 3.2e9
    ideal = 0.7e-9 + np.arange(int(64 * REFERENCE * frequency)) / frequency
    # a 1 fs step every cycle at a tenth of the cycle, the slope between them left in
    steps = np.floor((ideal - 0.7e-9) / REFERENCE - 0.1) + 1
    line = folded_edges(ideal + 1e-15 * steps, REFERENCE, CARRIER)
    assert line.dbc == pytest.approx(20 * math.log10(CARRIER * 1e-15), abs=0.3)

    # a line under its floor is noise
    noisy = folded_edges(tank_edges(64, frequency, 0.0, jitter=20e-15), REFERENCE, CARRIER)
    assert noisy.floor_dbc == pytest.approx(
        20 * math.log10(2 * math.pi * CARRIER * 20e-15 / math.sqrt(32 * 64)), abs=3)


@pytest.mark.parametrize("case", ["short", "falling", "nan"])
def test_folded_edges_of_bad_input_fail(case):
    edges = tank_edges(40, 3.2e9, 1e-15)
    if case == "short":
        edges = edges[:32 * 10]
    elif case == "falling":
        edges = edges[::-1]
    else:
        edges = edges.copy()
        edges[40] = np.nan
    with pytest.raises(ValueError):
        folded_edges(edges, REFERENCE, CARRIER)


def test_folded_samples_need_matching_records():
    times = np.linspace(0, 40 * REFERENCE, 2000, endpoint=False)
    with pytest.raises(ValueError):
        folded_samples(times, np.zeros(1999), REFERENCE, CARRIER)


# kicks in the model

def synthetic_run(units, fine=128):
    """Codes that set or clear units every cycle, at the target frequency throughout."""
    size = len(units)
    p = parameters(**BASE, manual_fine=fine)
    edge = np.full(size, 42e-12)
    edge[0] = np.nan
    return loop.Run(p, edge, np.zeros(size, dtype=np.int8), np.full(size, fine),
                    np.asarray(units, dtype=np.int8), np.zeros(size, dtype=np.int8),
                    np.zeros(size, dtype=bool), np.zeros(size), np.zeros(size))


def test_set_and_clear_keep_their_own_shapes():
    lag = np.linspace(0.0, 2 * REFERENCE, 201)
    rise = 1 - np.exp(-lag / 0.5e-9)
    kicks = Kicks(lag, 3e-15 * rise, np.full(8, 1e-15), lag, -1e-15 * rise, np.full(8, -2e-15))
    assert kicks.units_shift(2, 5e-9) == pytest.approx(6e-15 * rise[-1], rel=1e-3)
    assert kicks.units_shift(-2, 5e-9) == pytest.approx(-2e-15 * rise[-1], rel=1e-3)
    assert kicks.toggles((127, 3), (128, 5))[1] == pytest.approx(1e-15 - 7 * 2e-15)
    assert kicks.toggles((128, 5), (127, 3))[1] == pytest.approx(7e-15 - 2e-15)
    events = [(0.4e-9, -1, 0.0)]
    assert kick_shift(kicks, events, 0.042e-9, 30.042e-9) == pytest.approx(-1e-15, rel=1e-3)

    # a mirrored clear cancels its set, an unequal one leaves half the sum every cycle
    alternating = synthetic_run(np.tile([1, 2], 40))
    times, values = phase_grid(alternating, 6, 70, Kicks(lag, 3e-15 * rise, np.zeros(8)))
    assert folded_grid(times, values, REFERENCE, TARGET, POINTS).dbc < -200
    times, values = phase_grid(alternating, 6, 70, kicks)
    line = folded_grid(times, values, REFERENCE, TARGET, POINTS)
    # mean of the two cycles: settled before the divided edge at 42 ps, zero to the update at
    # 0.4 ns, then the mean rise
    mean = (3e-15 - 1e-15) / 2
    tau = np.arange(POINTS) * REFERENCE / POINTS
    shape = np.where(tau < 42e-12, mean, 0.0) + np.where(
        tau >= 0.4e-9, mean * (1 - np.exp(-(tau - 0.4e-9) / 0.5e-9)), 0.0)
    expected = abs(np.mean(shape * np.exp(-2j * math.pi * np.arange(POINTS) / POINTS)))
    assert line.dbc == pytest.approx(20 * math.log10(2 * math.pi * TARGET * expected), abs=0.1)


def test_repeating_kick_enters_the_grid_as_its_sawtooth():
    phase = np.arange(128) / 128
    step = 2e-15
    repeat = repeat_of(phase, sawtooth(step, phase), step)
    kicks = Kicks(np.array([0.0, 1e-9]), np.zeros(2), np.zeros(8), repeat=repeat)
    held = synthetic_run(np.full(80, 4))
    times, values = phase_grid(held, 6, 70, kicks)
    # the synthetic run holds its edges, so the ramp between them stays in the grid
    folded = values.reshape(-1, POINTS).mean(axis=0)
    assert np.ptp(folded) == pytest.approx(step * (1 - 1 / POINTS), rel=0.05)

    # a whole cycle later the repeating kick has added exactly its step
    assert kicks.repeat_shift(3.2e-9, 13.2e-9) == pytest.approx(step, rel=1e-9)
    assert kicks.repeat_shift(0.5e-9, 1.5e-9) == pytest.approx(step * 0.1 + step * (1 - 0.1),
                                                                rel=0.05)


def test_loop_takes_out_the_repeating_step_and_keeps_the_line():
    phase = np.arange(128) / 128
    step = 50e-15
    repeat = repeat_of(phase, sawtooth(step, phase), step)
    kicks = Kicks(np.array([0.0, 1e-9]), np.zeros(2), np.zeros(8), repeat=repeat)
    values = dict(BASE, sigma=0.3e-12, cycles=6000, alpha_trk=5, beta_trk=1, window=4,
                  threshold=6, alpha_acq=1, beta_acq=16, start_error=20e-12)
    plain = simulate(parameters(**values))
    kicked = simulate(parameters(**values), kicks=kicks)
    assert kicked.slip_cycle is None
    # the loop holds the phase, so the line is the sawtooth's fundamental, s / (2 pi)
    times, grid_values = phase_grid(kicked, 3000, 5900, kicks)
    line = folded_grid(times, grid_values, REFERENCE, TARGET, POINTS)
    assert line.dbc == pytest.approx(20 * math.log10(TARGET * step), abs=1.0)
    times, grid_values = phase_grid(plain, 3000, 5900)
    assert folded_grid(times, grid_values, REFERENCE, TARGET, POINTS).dbc < line.dbc - 10


@pytest.mark.parametrize("phase, shape, step", [
    (np.arange(4) / 4, np.zeros(4), 0.0), (np.arange(16) / 16, np.zeros(15), 0.0),
    (np.arange(16) / 8, np.zeros(16), 0.0), (np.arange(16)[::-1] / 16, np.zeros(16), 0.0),
    (np.arange(16) / 16, np.full(16, np.nan), 0.0), (np.arange(16) / 16, np.zeros(16), np.inf)])
def test_bad_repeating_kick_fails(phase, shape, step):
    with pytest.raises(ValueError):
        repeat_of(phase, shape, step)


def test_measured_clear_must_end_flat():
    time = np.arange(41) * 50e-12
    residual = 1e-15 * (1 - np.exp(-time / 100e-12))
    ramp = 8.5e3 / 3.2e9
    found = measured_kicks(time, residual, np.zeros(8), 8.5e3, 3.2e9, clear=(time, -residual),
                           fine_clear=np.zeros(8))
    assert found.clear_shift(5e-9) == pytest.approx(-residual[-1], rel=1e-9)
    with pytest.raises(ValueError):
        measured_kicks(time, residual, np.zeros(8), 8.5e3, 3.2e9,
                       clear=(time, -ramp * time - residual))
    with pytest.raises(ValueError):
        measured_kicks(time, residual, np.zeros(8), 8.5e3, 3.2e9, fine_clear=np.zeros(7))
    with pytest.raises(ValueError):
        measured_kicks(time, residual, np.zeros(8), 8.5e3, 3.2e9, repeat=(1, 2, 3))
    assert isinstance(repeat_of(np.arange(8) / 8, np.ones(8), 0.0), Repeat)


def test_quiet_run_resolves_the_line_of_the_synthetic_kicks(monkeypatch):
    # with the clears mirroring the sets, the synthetic register kick alone makes the line,
    # -125.3 dBc from its shape
    from dataclasses import replace
    from pathlib import Path

    from model import blocks
    monkeypatch.setattr(blocks, "JITTER_CYCLES", 1 << 15)
    monkeypatch.setattr(blocks, "SPUR_CYCLES", 1 << 13)
    block = blocks.read_parameters(Path(__file__).resolve().parent / "cases"
                                   / "blocks_synthetic_tt.json")
    mirrored = replace(block, kick_clear_time_s=block.kick_time_s,
                       kick_clear_phase_s=-block.kick_phase_s,
                       kick_fine_clear_s=-block.kick_fine_s)
    found = blocks.figures(mirrored)
    assert found.ref_spur_quiet_floor_dbc < found.ref_spur_quiet_dbc - 3
    assert found.ref_spur_quiet_dbc == pytest.approx(-125.3, abs=1.0)
    assert found.ref_spur_floor_dbc > found.ref_spur_quiet_floor_dbc


def test_repeating_kick_at_one_instant_matches_the_grid():
    phase = np.sort(np.random.default_rng(4).uniform(0, 1, 40))
    repeat = repeat_of(phase, np.sin(7 * phase) * 1e-15, -3e-15)
    instants = np.concatenate([np.random.default_rng(5).uniform(0, 1e-4, 200),
                               phase[:3] * REFERENCE, [0.0, 5 * REFERENCE]])
    for instant in instants:
        assert repeat.at_instant(instant) == pytest.approx(float(repeat.at(instant)), rel=0,
                                                            abs=1e-26)


def test_folded_edges_take_out_a_settling_drift():
    # a tank settling by 200 kHz over the record leaves the line of its kick
    edges = tank_edges(40, 3.2e9, 2e-15, phase=1.0)
    span = edges[-1] - edges[0]
    drifted = edges + 0.5 * 200e3 / 3.2e9 * (edges - edges[0]) ** 2 / span
    line = folded_edges(drifted, REFERENCE, CARRIER)
    assert line.dbc == pytest.approx(sideband(2e-15), abs=0.1)
    assert line.floor_dbc < line.dbc - 20
