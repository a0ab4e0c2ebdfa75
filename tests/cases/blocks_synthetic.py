"""Writes blocks_synthetic_tt.json, a synthetic parameter file near the typical corner, and
from it blocks_truncated.json and blocks_garbled.json, which must fail.

No value comes from a simulation: the steps, noise and kicks are picked in the range that the
architecture gives for tt, so the model's tests and commands have an input to run on.
"""

import json
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TARGET = 3.2e9


def synthetic():
    band_step = 9e6
    lsb = 2 * band_step / 255
    # bit 7 a little heavy, so the 127 to 128 carry is the largest step (about 1.6 LSB)
    weights = lsb * 2.0 ** np.arange(8) * np.array([1.0, 1.0, 0.99, 1.01, 0.98, 1.02, 1.0,
                                                    1.005])
    fine_zero = TARGET + 150.3 * lsb
    bands = 3.443e9 - band_step * np.arange(64)

    # tank ISF and a pair whose noise is largest near the peaks of the swing
    phase = 2 * math.pi * np.arange(64) / 64
    isf = 0.7 * np.sin(phase) + 0.1
    white = 1e-22 + 6e-22 * np.cos(phase) ** 2
    flicker = 4e-16 * np.cos(phase) ** 2

    # unit toggle beyond its static ramp: a small settling kick of 1 fs
    unit_step = 8.5e3
    # units a little smaller towards the full bank, 2 % from end to end about the mean
    unit_steps = unit_step * (1 + 0.01 * (3.5 - np.arange(8)) / 3.5)
    time = np.arange(41) * 50e-12
    settling = 1e-15 * (1 - np.exp(-time / 100e-12)) + 2e-15 * (time / 80e-12) * np.exp(
        1 - time / 80e-12)
    kick_phase = settling
    kick_fine = 7e-15 * 2.0 ** np.arange(8)

    # the clear a little smaller than the mirror of the set, and the register's clock every
    # cycle: a 0.2 fs step 0.3 ns after the reference edge that settles over 1 ns
    clear_phase = -0.8 * settling
    kick_fine_clear = -0.9 * kick_fine
    repeat_phase = np.arange(128) / 128
    repeat_step = 0.2e-15
    repeat_shape = (repeat_step * np.clip(1 - np.exp(-(repeat_phase - 0.03) / 0.1), 0, None)
                    - repeat_step * repeat_phase)
    repeat_shape -= repeat_shape.mean()

    return {
        "corner": "tt", "source": "synthetic", "band": 27,
        "band_frequency_hz": bands.tolist(),
        "units_measured": 4, "fine_zero_hz": fine_zero,
        "fine_middle_hz": fine_zero - float(np.sum(weights[:7])),
        "fine_top_hz": fine_zero - float(np.sum(weights)), "fine_weights_hz": weights.tolist(),
        "unit_step_hz": unit_step, "unit_steps_hz": unit_steps.tolist(), "balance_s": 42e-12,
        "sigma_s": 0.1e-12, "path_sigma_s": 0.05e-12,
        # path flicker whose power from 10 kHz to 50 MHz equals the white path's
        "path_flicker_s2": 0.05e-12 ** 2 / math.log(50e6 / 10e3), "dco_frequency_hz": TARGET,
        "isf_phase_rad": phase.tolist(), "isf": isf.tolist(), "q_max_c": 1.15e-12,
        "noise_white_a2_hz": white.tolist(), "noise_flicker_a2": flicker.tolist(),
        "update_delay_s": 0.4e-9, "kick_time_s": time.tolist(),
        "kick_phase_s": kick_phase.tolist(), "kick_fine_s": kick_fine.tolist(),
        "kick_clear_time_s": time.tolist(), "kick_clear_phase_s": clear_phase.tolist(),
        "kick_fine_clear_s": kick_fine_clear.tolist(),
        "kick_repeat_phase": repeat_phase.tolist(), "kick_repeat_shape_s": repeat_shape.tolist(),
        "kick_repeat_step_s": repeat_step,
        # a filtered tail near -123 dBc/Hz at 1 MHz, vcm near -143, and a repaired bias's pushing
        "tail_sensitivity_hz_a": -20e9, "tail_noise_white_a2_hz": 2.5e-21,
        "tail_noise_flicker_a2": 2.5e-16, "vcm_sensitivity_hz_v": 2e6,
        "vcm_noise_white_v2_hz": 2.5e-15, "vcm_noise_flicker_v2": 2.5e-11,
        "pushing_hz_v": -5e6,
    }


if __name__ == "__main__":
    text = json.dumps(synthetic(), indent=1) + "\n"
    (HERE / "blocks_synthetic_tt.json").write_text(text)
    (HERE / "blocks_truncated.json").write_text(text[:300])
    (HERE / "blocks_garbled.json").write_text(text.replace('"unit_step_hz": 8500.0',
                                                           '"unit_step_hz": 8.5 kHz'))
