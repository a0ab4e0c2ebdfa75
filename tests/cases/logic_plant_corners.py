"""Writes the logic bench's parameter sets logic_plant_*.json from typed-in dco bench figures."""

import json
from pathlib import Path

import numpy as np

BANDS = 64
TARGET = 3.2e9

# band 0 and band 63 at fine 128, fine weights of the band nearest 3.2 GHz, unit
CORNERS = {
    "tt": (3.514e9, 2.895e9, [60, 125, 255, 505, 1040, 2070, 4150, 8250], 8.22e3),
    "ss_hot": (3.503e9, 2.832e9, [63, 130, 266, 527, 1085, 2160, 4330, 8600], 7.50e3),
    "ff_cold": (3.480e9, 2.925e9, [54, 113, 231, 458, 944, 1878, 3765, 7480], 8.34e3),
}
# every band 420 MHz above the tt set, so no band reaches 3.2 GHz
HIGH = 420e6


def parameter_set(top, bottom, weights_khz, unit, offset=0.0):
    # bands equally spaced in tank capacitance
    spread = (top / bottom) ** 2 - 1
    bands = top / np.sqrt(1 + spread * np.arange(BANDS) / (BANDS - 1)) + offset
    band = int(np.argmin(np.abs(bands - TARGET)))
    weights = [1e3 * weight for weight in weights_khz]
    return {"band_frequency_hz": [round(value, -3) for value in bands.tolist()],
            "band": band,
            "fine_zero_hz": round(bands[band] + weights[-1], -3),
            "fine_weights_hz": weights,
            "unit_step_hz": unit,
            "balance_s": 42e-12,
            "sigma_s": 0.1e-12}


def main():
    folder = Path(__file__).parent
    sets = {name: parameter_set(*values) for name, values in CORNERS.items()}
    sets["high"] = parameter_set(*CORNERS["tt"], offset=HIGH)
    for name, values in sets.items():
        (folder / f"logic_plant_{name}.json").write_text(json.dumps(values, indent=1) + "\n")


if __name__ == "__main__":
    main()
