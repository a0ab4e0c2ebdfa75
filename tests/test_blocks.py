import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import read_parameters, start_code, worse_bandwidth

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "blocks_synthetic_tt.json"


def values():
    return json.loads(SYNTHETIC.read_text())


def written(tmp_path, content):
    path = tmp_path / "parameters.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_reads_the_synthetic_file():
    block = read_parameters(SYNTHETIC)
    assert block.source == "synthetic"
    assert block.band == 27
    assert block.fine_weights_hz.shape == (8,)
    assert block.isf.shape == block.isf_phase_rad.shape == (64,)
    assert block.unit_step_hz == 8.5e3


@pytest.mark.parametrize("name", ["blocks_truncated.json", "blocks_garbled.json",
                                  "blocks_missing.json"])
def test_truncated_or_garbled_file_fails(name):
    with pytest.raises((ValueError, OSError)):
        read_parameters(CASES / name)


@pytest.mark.parametrize("name", ["sigma_s", "isf", "kick_fine_s", "band", "corner",
                                  "tail_sensitivity_hz_a", "tail_noise_white_a2_hz",
                                  "vcm_noise_flicker_v2", "pushing_hz_v"])
def test_missing_key_fails(tmp_path, name):
    content = values()
    del content[name]
    with pytest.raises(ValueError, match=name):
        read_parameters(written(tmp_path, content))


@pytest.mark.parametrize("name, value", [
    ("unit_step_hz", "8.5e3"), ("unit_step_hz", True), ("band", 27.0), ("band", 64),
    ("corner", 3), ("sigma_s", -1e-13), ("q_max_c", 0.0), ("fine_weights_hz", [7e4] * 7),
    ("isf", [0.1] * 63), ("kick_time_s", 0.0), ("noise_white_a2_hz", [-1e-22] * 64),
    ("band_frequency_hz", [3.2e9] * 63), ("update_delay_s", None),
    ("tail_noise_white_a2_hz", -1e-21), ("vcm_noise_flicker_v2", -1e-12),
    ("tail_sensitivity_hz_a", "-72 kHz/uA")])
def test_wrong_type_or_range_fails(tmp_path, name, value):
    content = values()
    content[name] = value
    with pytest.raises(ValueError, match=name):
        read_parameters(written(tmp_path, content))


@pytest.mark.parametrize("name", ["balance_s", "isf", "kick_phase_s"])
def test_non_finite_value_fails(tmp_path, name):
    text = json.dumps(values())
    content = json.loads(text)
    if isinstance(content[name], list):
        content[name][3] = math.nan
    else:
        content[name] = math.inf
    with pytest.raises(ValueError, match="finite"):
        read_parameters(written(tmp_path, json.dumps(content)))


def test_kick_record_without_its_ramp_fails(tmp_path):
    content = values()
    time = np.array(content["kick_time_s"])
    content["kick_phase_s"] = (np.array(content["kick_phase_s"])
                               - content["unit_step_hz"] / content["dco_frequency_hz"]
                               * time).tolist()
    with pytest.raises(ValueError, match="ramp"):
        read_parameters(written(tmp_path, content))


def test_start_code_lies_inside_the_clamp():
    curve = 3.21e9 - 70e3 * np.arange(256)
    assert start_code(curve, 16) == 143
    with pytest.raises(ValueError):
        start_code(3.3e9 - 70e3 * np.arange(256), 16)
    with pytest.raises(ValueError):
        start_code(3.2007e9 - 70e3 * np.arange(256), 16)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_bandwidth_in_both_orders(order):
    def pick(first, second):
        pair = (first, second)[::order]
        return worse_bandwidth(*pair)
    assert pick(6.3e6, 2.4e6) == 2.4e6
    assert pick(7.5e6, 3.0e6) == 7.5e6
    assert pick(4.0e6, 2.2e6) == 2.2e6
    assert pick(9.0e6, 3.0e6) == 9.0e6
    assert pick(5.0e6, 1.5e6) == 1.5e6


def test_figures_on_short_records(monkeypatch):
    monkeypatch.setattr(blocks, "JITTER_CYCLES", 1 << 15)
    monkeypatch.setattr(blocks, "SPUR_CYCLES", 1 << 10)
    monkeypatch.setattr(blocks, "JTF_CYCLES", 1 << 12)
    monkeypatch.setattr(blocks, "JTF_SEEDS", 1)
    monkeypatch.setattr(blocks, "JTF_FREQUENCIES", np.array([1e6, 3e6, 6e6, 12e6, 24e6]))
    result = blocks.figures(read_parameters(SYNTHETIC), seed=2)
    transfer = blocks.transfer_figures(read_parameters(SYNTHETIC), seed=2)

    noise = blocks.noise_figures(read_parameters(SYNTHETIC))
    assert result.jitter_ps == pytest.approx(noise.jitter_linear_ps, rel=0.25)
    assert result.jitter_crystal_ps > result.jitter_ps
    assert result.crystal_added_ps == pytest.approx(
        math.sqrt(result.jitter_crystal_ps ** 2 - result.jitter_ps ** 2))
    assert result.ref_spur_dbc < -60
    assert transfer.jtf_bw_low_mhz < transfer.jtf_bw_high_mhz
    assert transfer.jtf_bw_mhz in (transfer.jtf_bw_low_mhz, transfer.jtf_bw_high_mhz)
    assert transfer.jtf_margin_low_pct == pytest.approx(50 * transfer.jtf_bw_low_mhz - 100)
    assert transfer.jtf_margin_high_pct == pytest.approx(800 / transfer.jtf_bw_high_mhz - 100)
    # the synthetic units shrink towards the full bank, so the outer centres are the last one
    # and 1 (the reference's noise, not the centre, may set both ends), and each transfer run holds the centre it was placed at for a good part of its cycles,
    # the rest on its neighbours
    block = read_parameters(SYNTHETIC)
    model = blocks.model_of(block, 2)
    count = model.values["units_per_lsb"]
    assert count == 6
    assert {transfer.jtf_centre_low, transfer.jtf_centre_high} <= {1, count}
    assert transfer.jtf_held_low_pct > 40
    assert transfer.jtf_held_high_pct > 40
    assert transfer.jtf_bw_linear_low_mhz < transfer.jtf_bw_linear_high_mhz
    assert transfer.detector_sigma_low_ps < transfer.detector_sigma_high_ps
    assert transfer.jtf_peaking_linear_db > 0

    assert noise.phase_noise_tank_1mhz_dbc == pytest.approx(-121.9, abs=0.1)
    # 20 GHz/A with 50 pA/rtHz and a 100 kHz corner, 2 MHz/V with 50 nV/rtHz and a 10 kHz corner
    assert noise.phase_noise_tail_1mhz_dbc == pytest.approx(
        10 * math.log10(1.1 / 2e12), abs=0.01)
    assert noise.phase_noise_vcm_1mhz_dbc == pytest.approx(
        10 * math.log10(0.01 * 1.01 / 2e12), abs=0.01)
    total = 10 * math.log10(sum(10 ** (value / 10) for value in (
        noise.phase_noise_tank_1mhz_dbc, noise.phase_noise_tail_1mhz_dbc,
        noise.phase_noise_vcm_1mhz_dbc)))
    assert noise.phase_noise_1mhz_dbc == pytest.approx(total, abs=0.01)
    # inside the loop band the reference's floor comes out 32 times larger in phase
    assert noise.output_reference_1mhz_dbc == pytest.approx(-150 + 20 * math.log10(32), abs=3)
    assert noise.supply_noise_for_0p1ps_v_rthz > 0


def test_tail_term_enters_the_jitter():
    block = read_parameters(SYNTHETIC)
    quiet = blocks.replace(block, tail_noise_white_a2_hz=0.0, tail_noise_flicker_a2=0.0)
    loud = blocks.replace(block, tail_noise_white_a2_hz=4 * block.tail_noise_white_a2_hz)
    jitter = [blocks.linear_loop(case, blocks.model_of(case, 1)).jitter(*blocks.JITTER_BAND)
              for case in (quiet, block, loud)]
    assert jitter[0] < jitter[1] < jitter[2]
    assert blocks.model_of(loud, 1).noise.white == pytest.approx(
        blocks.model_of(quiet, 1).noise.white + 4 * 2.5e-21 * 20e9 ** 2, rel=1e-9)


def test_supply_budget_scales_with_the_pushing():
    block = read_parameters(SYNTHETIC)
    model = blocks.model_of(block, 1)
    budget = blocks.supply_budget(block, model)
    doubled = blocks.replace(block, pushing_hz_v=2 * block.pushing_hz_v)
    assert blocks.supply_budget(doubled, model) == pytest.approx(budget / 2, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.supply_budget(blocks.replace(block, pushing_hz_v=0.0), model)


def test_command_fails_on_a_garbled_file(capsys):
    assert blocks.main([str(CASES / "blocks_garbled.json")]) == 1
    assert "error" in capsys.readouterr().err
