import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import period  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 6.25e-12


def tank(frequency, length=200e-9, step=STEP, start=1.7e-12):
    # distorted and offset like v(outp) - v(outn), off the time grid
    time = np.arange(0, length, step) + start
    phase = 2 * np.pi * frequency * time + 0.3
    return time, 1.2 * np.sin(phase) + 0.15 * np.sin(3 * phase + 1.0) + 0.04


def test_known_frequency_within_ten_hertz():
    frequency = 3.2e9 + 8.5e3
    time, value = tank(frequency)
    crossings, rising = period.zero_crossings(time, value)
    fitted, residual = period.fit_period(crossings, rising)
    assert 1 / fitted == pytest.approx(frequency, abs=10)
    assert residual < 1e-15


def test_half_frequency_reads_half_not_double():
    time, value = tank(1.6e9)
    crossings, rising = period.zero_crossings(time, value)
    fitted, _ = period.fit_period(crossings, rising)
    assert 1 / fitted == pytest.approx(1.6e9, abs=10)


def test_one_unit_step_between_two_windows_in_both_orders():
    for first, second in ((3.2e9, 3.2e9 - 8.5e3), (3.2e9 - 8.5e3, 3.2e9)):
        time = np.arange(0, 241e-9, STEP) + 0.9e-12
        middle = 120e-9
        phase = np.where(time < middle, 2 * np.pi * first * time,
                         2 * np.pi * (first * middle + second * (time - middle)))
        value = np.sin(phase + 0.5) + 0.1 * np.sin(3 * phase)
        found = period.window_frequencies(time, value, 1e-9, middle - 1e-9, 2)
        assert found[0][0] == pytest.approx(first, abs=20)
        assert found[1][0] == pytest.approx(second, abs=20)
        assert found[0][2] == pytest.approx(2 * first * (middle - 1e-9), abs=2)


def test_dropped_cycle_is_refused():
    time, value = tank(3.2e9, length=40e-9)
    cycle = 1 / 3.2e9
    hole = (time > 20e-9) & (time < 20e-9 + cycle)
    value = np.where(hole, 1.0, value)
    crossings, rising = period.zero_crossings(time, value)
    with pytest.raises(period.MeasurementError):
        period.fit_period(crossings, rising)


def test_extra_crossing_is_refused():
    time, value = tank(3.2e9, length=40e-9)
    peak = np.argmax(value[3000:3200]) + 3000
    value = value.copy()
    value[peak] = -0.5
    crossings, rising = period.zero_crossings(time, value)
    with pytest.raises(period.MeasurementError):
        period.fit_period(crossings, rising)


def test_too_few_crossings_and_bad_windows_are_refused():
    time, value = tank(3.2e9, length=0.6e-9)
    crossings, rising = period.zero_crossings(time, value)
    with pytest.raises(period.MeasurementError):
        period.fit_period(crossings, rising)
    time, value = tank(3.2e9, length=100e-9)
    with pytest.raises(period.MeasurementError):
        period.window_frequencies(time, value, 50e-9, 40e-9, 2)
    with pytest.raises(period.MeasurementError):
        period.window_frequencies(time, value, 10e-9, -1e-9, 2)


def test_unwarp_inverts_trap_warping():
    frequency = 3.2e9
    warped = np.arctan(np.pi * frequency * STEP) / (np.pi * STEP)
    assert warped < frequency - 4e6
    assert period.unwarp(warped, STEP) == pytest.approx(frequency, rel=1e-12)


def test_ngspice_sine_file():
    time, value = period.read_wave(CASES / "period_sine.txt")
    found = period.window_frequencies(time, value, 0.5e-9, 4.5e-9, 2)
    for frequency, _, _ in found:
        assert frequency == pytest.approx(3.2000085e9, abs=5)


def test_missing_garbled_and_wrong_files_fail(tmp_path):
    with pytest.raises(period.MeasurementError):
        period.read_wave(tmp_path / "absent.txt")
    with pytest.raises(period.MeasurementError):
        period.read_wave(CASES / "period_garbled.txt")
    four = tmp_path / "four.txt"
    four.write_text("0 1 0 1\n1e-12 2 1e-12 2\n2e-12 3 2e-12 3\n3e-12 4 3e-12 4\n")
    with pytest.raises(period.MeasurementError):
        period.read_wave(four)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1\n2e-12 -1\n1e-12 1\n3e-12 -1\n")
    with pytest.raises(period.MeasurementError):
        period.read_wave(backwards)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(period.MeasurementError):
        period.read_wave(empty)


def test_command_line_exit_status(tmp_path, capsys):
    sine = CASES / "period_sine.txt"
    assert period.main([str(sine), "--start", "0.5e-9", "--length", "4.5e-9"]) == 0
    line = capsys.readouterr().out.strip()
    words = line.split()
    assert words[0] == "period_sine.txt"
    assert float(words[2]) == pytest.approx(3.2000085e9, abs=5)
    assert float(words[5]) < 0.01
    assert period.main([str(sine), str(CASES / "period_garbled.txt"),
                        "--start", "0.5e-9", "--length", "4.5e-9"]) == 1
    assert period.main([str(tmp_path / "absent.txt"), "--start", "0", "--length", "1e-9"]) == 1


def test_command_line_steps_in_both_orders(tmp_path, capsys):
    names = []
    for name, frequency in (("high", 3.2e9 + 8.5e3), ("low", 3.2e9)):
        time, value = tank(frequency, length=100e-9)
        path = tmp_path / f"{name}.txt"
        np.savetxt(path, np.column_stack([time, value]), fmt="%.15e")
        names.append(str(path))
    arguments = ["--start", "10e-9", "--length", "40e-9"]
    assert period.main(names + arguments) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert "step_khz" not in lines[0]
    assert float(lines[1].split()[-1]) == pytest.approx(8.5, abs=0.02)
    assert period.main(names[::-1] + arguments) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert float(lines[1].split()[-1]) == pytest.approx(-8.5, abs=0.02)
