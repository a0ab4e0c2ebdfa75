import math

import numpy as np
import pytest

from model import loop
from model.filter import ACQUIRE
from model.loop import (DIVIDE, REFERENCE, TARGET, Kicks, LinearLoop, bandwidth, kick_shift,
                        measured_kicks, parameters, phase_grid, simulate, weights_dco)
from model.noise import FrequencyNoise
from model.spectrum import integrated_jitter, spur_dbc, transfer
from model.tuning import fine_curve

BASE = dict(fine_step=74e3, unit_step=8.5e3, balance=42e-12, sigma=0.0, start_error=100e-12)
LSB = 74e3
WEIGHTS = LSB * 2.0 ** np.arange(8)


def run(dco=None, kicks=None, **values):
    return simulate(parameters(**{**BASE, **values}), dco, kicks)


def flat_kicks(fine=np.zeros(8)):
    return Kicks(np.array([0.0, 1e-9]), np.zeros(2), np.asarray(fine, dtype=float))


# new terms off

def test_terms_off_leave_the_run_unchanged():
    plain = run(sigma=0.1e-12, cycles=1500)
    zeroed = run(sigma=0.1e-12, cycles=1500, dco_white=0.0, dco_flicker=0.0, path_sigma=0.0,
                 reference_sigma=0.0, reference_amplitude=0.0, reference_frequency=0.0)
    kicked = run(kicks=flat_kicks(), sigma=0.1e-12, cycles=1500)
    for other in (zeroed, kicked):
        assert np.array_equal(plain.edge_error, other.edge_error, equal_nan=True)
        assert np.array_equal(plain.fine, other.fine)
        assert np.array_equal(plain.units, other.units)


def test_noise_streams_are_seeded_and_separate():
    first = run(sigma=0.1e-12, cycles=800, dco_white=1.0, path_sigma=0.05e-12, seed=3)
    again = run(sigma=0.1e-12, cycles=800, dco_white=1.0, path_sigma=0.05e-12, seed=3)
    other = run(sigma=0.1e-12, cycles=800, dco_white=1.0, path_sigma=0.05e-12, seed=4)
    assert np.array_equal(first.edge_error, again.edge_error, equal_nan=True)
    assert not np.array_equal(first.edge_error[2:], other.edge_error[2:])

    drift = loop.dco_drift_record(parameters(**BASE, dco_white=2.0), 1 << 16)
    assert np.std(drift) == pytest.approx(math.sqrt(2.0 / (2 * REFERENCE)) * REFERENCE / TARGET,
                                          rel=0.02, abs=0)


# DCO from per-bit weights

def test_weights_dco():
    dco = weights_dco(3.21e9, WEIGHTS, 8e3)
    curve = fine_curve(3.21e9, WEIGHTS)
    assert dco(0, 4) == 3.21e9
    assert dco(200, 4) == curve[200]
    assert dco(200, 5) - dco(200, 4) == pytest.approx(-8e3)
    assert dco(127, 4) - dco(128, 4) == pytest.approx(WEIGHTS[7] - np.sum(WEIGHTS[:7]))
    with pytest.raises(ValueError):
        weights_dco(3.21e9, WEIGHTS[:7], 8e3)


# noiseless limit cycle

def test_limit_cycle_on_weights_dco():
    beta = 8
    swing = beta * LSB
    start = (TARGET + math.sqrt(TARGET ** 2 + 4 * swing ** 2)) / 2
    delta = DIVIDE / (start - swing) - REFERENCE
    fine_zero = start + 128 * LSB
    dco = weights_dco(fine_zero, WEIGHTS, BASE["unit_step"], units_zero=1)
    result = run(dco, alpha_acq=15, beta_acq=beta, window=15, threshold=0, cycles=1400,
                 start_error=10e-12)
    assert np.all(result.state == ACQUIRE)

    # six-cycle period, three early and three late, peak-to-peak (3 - 2 rho) delta
    tail = result.edge_error[200:]
    rho = (0.4e-9 - BASE["balance"]) / REFERENCE
    assert np.max(np.abs(tail[6:] - tail[:-6])) < 0.01 * delta
    for shift in range(1, 6):
        assert np.max(np.abs(tail[shift:] - tail[:-shift])) > 0.8 * delta
    pattern = delta * np.array([0, 1 - 2 * rho, 2 - 2 * rho, 3 - 2 * rho, 2, 1])
    assert np.ptp(tail[-6:]) == pytest.approx(np.ptp(pattern), rel=2e-3, abs=0)

    # the whole of a limit cycle's power lies inside the jitter band
    record = np.tile(tail[-6:], (1 << 15) // 6 + 1)[:1 << 15]
    assert integrated_jitter(record, REFERENCE, 10e3, 50e6) == pytest.approx(np.std(pattern),
                                                                            rel=0.01, abs=0)

    # square-wave FM at a sixth of the reference: each first sideband is 2 dF / (pi fm)
    times, values = phase_grid(result, 300, 1200)
    fm = 1 / (6 * REFERENCE)
    expected = 2 * swing / (math.pi * fm)
    assert 10 ** (spur_dbc(times, values, fm, TARGET) / 20) == pytest.approx(expected, rel=0.02)
    assert spur_dbc(times, values, 1 / REFERENCE, TARGET) < -60


# kicks

def test_kick_toggles():
    kicks = flat_kicks(fine=1e-15 * 2.0 ** np.arange(8))
    assert kicks.toggles((127, 3), (128, 5)) == (2, pytest.approx(1e-15, rel=1e-9, abs=0))
    assert kicks.toggles((128, 5), (127, 3)) == (-2, pytest.approx(-1e-15, rel=1e-9, abs=0))
    assert kicks.toggles((6, 4), (6, 4)) == (0, 0.0)


def test_measured_kicks_are_taken_beyond_the_static_ramp():
    time = np.arange(41) * 50e-12
    residual = 1e-15 * (1 - np.exp(-time / 100e-12))
    kicks = measured_kicks(time, residual, np.zeros(8), 8.5e3, 3.2e9)
    assert np.allclose(kicks.unit, residual, atol=1e-21)
    assert kicks.unit_shift(-1e-12) == 0.0
    assert kicks.unit_shift(5e-9) == pytest.approx(residual[-1], rel=1e-9, abs=0)

    # a record that still holds the ramp, of either sign, fails
    for sign in (1, -1):
        with pytest.raises(ValueError):
            measured_kicks(time, sign * 8.5e3 / 3.2e9 * time + residual, np.zeros(8), 8.5e3,
                           3.2e9)
    with pytest.raises(ValueError):
        measured_kicks(time[::-1], residual, np.zeros(8), 8.5e3, 3.2e9)
    with pytest.raises(ValueError):
        measured_kicks(time, residual, np.zeros(7), 8.5e3, 3.2e9)


def test_kick_moves_the_next_edge():
    kicks = Kicks(np.array([0.0, 0.2e-9, 1e-9]), np.array([0.0, 3e-15, 2e-15]), np.zeros(8))
    events = [(0.4e-9, 2, 0.0)]
    assert kick_shift(kicks, events, 0.042e-9, 10.042e-9) == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert kick_shift(kicks, events, 0.042e-9, 0.5e-9) == pytest.approx(2 * 1.5e-15, rel=1e-9,
                                                                         abs=0)
    assert kick_shift(kicks, events, 10.042e-9, 20.042e-9) == 0.0
    # an edge inside the kick keeps the part it has seen
    assert kick_shift(kicks, events, 0.5e-9, 10.5e-9) == pytest.approx(2 * 0.5e-15, rel=1e-9,
                                                                       abs=0)
    stepped = Kicks(kicks.time, kicks.unit, np.full(8, 1e-15))
    assert kick_shift(stepped, [(0.4e-9, 0, -3e-15)], 0.042e-9, 10.042e-9) == pytest.approx(
        -3e-15, rel=1e-9, abs=0)


def synthetic_run(units):
    """Codes that set or clear one unit every cycle, at the target frequency throughout."""
    size = len(units)
    p = parameters(**BASE, manual_fine=128)
    edge = np.full(size, 42e-12)
    edge[0] = np.nan
    return loop.Run(p, edge, np.zeros(size, dtype=np.int8), np.full(size, 128),
                    np.asarray(units, dtype=np.int8), np.zeros(size, dtype=np.int8),
                    np.zeros(size, dtype=bool), np.zeros(size), np.zeros(size))


@pytest.mark.parametrize("deviation", [2e6, -5e6])
def test_spur_of_a_periodic_kick(deviation):
    # a kick that is the phase of one cycle of sinusoidal FM, dF peak at the reference, gives
    # narrow-band FM of index beta = dF / f_ref, so each sideband is beta / 2
    lag = np.linspace(0.0, REFERENCE, 401)
    bump = deviation / TARGET * (1 - np.cos(2 * math.pi * lag / REFERENCE)) / (2 * math.pi
                                                                                 / REFERENCE)
    kicks = Kicks(lag, bump, np.zeros(8))
    rising = synthetic_run(np.arange(1, 65))
    times, values = phase_grid(rising, 4, 60, kicks)
    beta = abs(deviation) * REFERENCE
    assert spur_dbc(times, values, 1 / REFERENCE, TARGET) == pytest.approx(
        20 * math.log10(beta / 2), abs=0.05)

    # set and cleared in turn, the kicks leave no line at the reference
    alternating = synthetic_run(np.tile([1, 2], 32))
    times, values = phase_grid(alternating, 4, 60, kicks)
    assert spur_dbc(times, values, 1 / REFERENCE, TARGET) < 20 * math.log10(beta / 2) - 60
    assert spur_dbc(times, values, 0.5 / REFERENCE, TARGET) > 20 * math.log10(beta / 2) - 6


def test_phase_grid_fails_outside_the_run():
    result = run(sigma=0.1e-12, cycles=50)
    for first, last in ((0, 10), (1, 10), (10, 10), (10, 51)):
        with pytest.raises(ValueError):
            phase_grid(result, first, last)


# linearised loop

@pytest.mark.parametrize("gain, expected", [(0.10, 1.90e6), (0.18, 4.18e6), (0.26, 7.87e6)])
def test_linear_loop_against_closed_form(gain, expected):
    # no integral and the update at the edge: H = g z^-2 / (1 - z^-1 + g z^-2)
    sigma = 0.1e-12
    unit = gain * sigma / math.sqrt(2 / math.pi) * TARGET / REFERENCE
    linear = LinearLoop(unit, LSB, 30, 0.0, sigma)
    frequency = np.geomspace(1e5, 5e7, 3001)
    closed = np.abs(gain / (np.exp(4j * np.pi * frequency * REFERENCE)
                            - np.exp(2j * np.pi * frequency * REFERENCE) + gain))
    assert np.allclose(np.abs(linear.transfer(frequency, math.sqrt(2 / math.pi) / sigma)),
                       closed, rtol=1e-5)
    assert bandwidth(gain) == pytest.approx(expected, rel=0.01)


def test_linear_loop_gain_counts_its_own_error():
    alone = LinearLoop(8.5e3, LSB, 5, 0.036, 0.1e-12)
    noisy = LinearLoop(8.5e3, LSB, 5, 0.036, 0.1e-12, noise=FrequencyNoise(10.0, 0.0))
    assert alone.gain() < math.sqrt(2 / math.pi) / 0.1e-12
    assert noisy.gain() < alone.gain()
    with pytest.raises(ValueError):
        LinearLoop(8.5e3, LSB, 5, 0.036, 0.0).gain()


def test_jitter_transfer_of_the_bang_bang_loop_follows_the_linear_loop():
    # detector noise well above the step, so the loop is close to linear
    sigma = 0.3e-12
    values = dict(sigma=sigma, start_error=20e-12, alpha_trk=5, beta_trk=1, window=4,
                  threshold=6, alpha_acq=1, cycles=9000, tracking_cycles=8200)
    linear = LinearLoop(BASE["unit_step"], LSB, 5, (0.4e-9 - 42e-12) / REFERENCE, sigma)
    for frequency in (1e6, 15e6):
        ratios = []
        for seed in (1, 2):
            result = run(seed=seed, reference_amplitude=0.15e-12,
                         reference_frequency=frequency, **values)
            stretch = slice(result.cycles - 8000, result.cycles)
            ratios.append(transfer(result.edge_error[stretch], result.reference[stretch],
                                   frequency, REFERENCE))
        assert abs(np.mean(ratios)) == pytest.approx(abs(linear.transfer(frequency)), rel=0.2)
        if frequency < 2e6:
            assert np.mean(ratios).real > 0.8
