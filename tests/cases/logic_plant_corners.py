"""Writes the logic bench's parameter sets logic_plant_*.json from typed-in dco bench figures."""

import json
from pathlib import Path

import numpy as np

BANDS = 64
MIDDLE = BANDS // 2
TARGET = 3.2e9
FINE_BITS = 8

# band 0 and band 63 at fine 128, fine weights of the band nearest 3.2 GHz, unit
CORNERS = {
    "tt": (3.514e9, 2.895e9, [60, 125, 255, 505, 1040, 2070, 4150, 8250], 8.22e3),
    "ss_hot": (3.503e9, 2.832e9, [63, 130, 266, 527, 1085, 2160, 4330, 8600], 7.50e3),
    "ff_cold": (3.480e9, 2.925e9, [54, 113, 231, 458, 944, 1878, 3765, 7480], 8.34e3),
}
# every band 420 MHz above the tt set, so no band reaches 3.2 GHz
HIGH = 420e6

# Band ends at fine 0 and 255 with four units (MHz), read from the records of the dco bench's
# bands passes at 1.71 V and -40 C, then band 32's fine_lsb_khz and prop_unit_khz as printed
ENDS_UNITS = 4
MEASURED = {
    "ss_cold": ([
        3584.727, 3557.598, 3543.093, 3528.257, 3514.668, 3500.313, 3486.747, 3472.571,
        3460.923, 3447.094, 3433.986, 3420.618, 3408.386, 3395.033, 3382.511, 3369.577,
        3361.678, 3348.973, 3336.912, 3324.367, 3312.830, 3300.688, 3289.071, 3277.226,
        3267.620, 3255.762, 3244.512, 3233.026, 3222.648, 3211.515, 3200.679, 3189.572,
        3186.445, 3175.495, 3165.003, 3154.268, 3144.495, 3133.918, 3123.908, 3113.679,
        3105.006, 3094.959, 3085.285, 3075.262, 3066.329, 3056.604, 3047.230, 3037.690,
        3032.272, 3022.805, 3013.667, 3004.398, 2995.834, 2986.710, 2978.001, 2969.128,
        2961.828, 2953.019, 2944.534, 2935.921, 2928.030, 2919.613, 2911.453, 2902.997
    ], [
        3549.474, 3534.586, 3519.000, 3504.410, 3491.112, 3477.155, 3463.620, 3449.790,
        3438.365, 3424.824, 3412.015, 3398.739, 3386.677, 3373.804, 3361.349, 3348.774,
        3341.097, 3328.603, 3316.546, 3304.288, 3293.053, 3281.026, 3269.758, 3258.004,
        3248.432, 3236.907, 3225.901, 3214.590, 3204.510, 3193.303, 3182.682, 3171.928,
        3168.796, 3157.955, 3147.726, 3137.191, 3127.409, 3117.175, 3107.267, 3097.141,
        3088.757, 3078.847, 3069.207, 3059.468, 3050.553, 3040.986, 3031.835, 3022.460,
        3017.066, 3007.659, 2998.726, 2989.602, 2981.151, 2972.156, 2963.681, 2954.776,
        2947.615, 2939.005, 2930.617, 2922.041, 2914.460, 2905.968, 2897.877, 2889.611
    ], 69.5945, 16.4043),
    "tt_cold": ([
        3544.675, 3519.953, 3505.929, 3493.573, 3481.704, 3469.694, 3458.132, 3446.398,
        3435.431, 3424.036, 3412.816, 3401.491, 3390.526, 3379.722, 3368.755, 3358.006,
        3349.152, 3338.604, 3328.026, 3317.582, 3307.167, 3296.979, 3286.866, 3276.903,
        3267.635, 3257.594, 3247.796, 3238.035, 3228.666, 3219.040, 3209.632, 3200.335,
        3194.405, 3185.050, 3175.995, 3166.820, 3157.702, 3148.905, 3139.983, 3131.065,
        3122.732, 3114.119, 3105.386, 3096.927, 3088.705, 3080.257, 3071.934, 3063.694,
        3057.201, 3048.977, 3040.972, 3032.951, 3025.054, 3017.032, 3009.262, 3001.463,
        2994.245, 2986.566, 2978.959, 2971.500, 2964.171, 2956.617, 2949.246, 2941.998
    ], [
        3519.205, 3495.089, 3481.157, 3469.289, 3457.513, 3445.794, 3434.569, 3423.005,
        3412.367, 3400.995, 3389.858, 3379.061, 3368.240, 3357.528, 3346.987, 3336.439,
        3327.773, 3317.201, 3306.822, 3296.635, 3286.442, 3276.418, 3266.638, 3256.696,
        3247.446, 3237.727, 3228.183, 3218.560, 3209.270, 3199.987, 3190.654, 3181.376,
        3175.810, 3166.582, 3157.475, 3148.641, 3139.721, 3130.967, 3122.238, 3113.589,
        3105.130, 3096.719, 3088.336, 3079.894, 3071.846, 3063.459, 3055.313, 3047.108,
        3040.781, 3032.776, 3024.870, 3016.938, 3009.045, 3001.257, 2993.621, 2985.917,
        2978.779, 2971.293, 2963.857, 2956.336, 2949.062, 2941.825, 2934.582, 2927.292
    ], 73.8558, 18.2474),
}

GENERATED = "written by tests/cases/logic_plant_corners.py, figures in tests/cases/logic_plant.md"


def spaced(top, bottom):
    """Band frequencies equally spaced in tank capacitance from band 0 to band 63."""
    spread = (top / bottom) ** 2 - 1
    return top / np.sqrt(1 + spread * np.arange(BANDS) / (BANDS - 1))


def parameter_set(top, bottom, weights_khz, unit, offset=0.0):
    return band_set(spaced(top, bottom) + offset, weights_khz, unit)


def band_set(bands, weights_khz, unit, band=None):
    if band is None:
        band = int(np.argmin(np.abs(bands - TARGET)))
    weights = [round(1e3 * weight, 1) for weight in weights_khz]
    return {"band_frequency_hz": [round(value, -3) for value in bands.tolist()],
            "band": band,
            "fine_zero_hz": round(bands[band] + weights[-1], -3),
            "fine_weights_hz": weights,
            "unit_step_hz": unit,
            "balance_s": 42e-12,
            "sigma_s": 0.1e-12}


def measured_set(fine_zero_mhz, fine_top_mhz, lsb_khz, unit_khz):
    """Parameter set with binary weights of band 32's mean LSB and its unit, measured there.

    Each band at fine 128 without units is the middle of its two ends less half an LSB and
    plus four units, both scaled by the cube of the frequency as the plant scales them.
    """
    middles = 1e6 * (np.array(fine_zero_mhz) + np.array(fine_top_mhz)) / 2
    unit = round(1e3 * unit_khz, 1)
    scale = (middles / middles[MIDDLE]) ** 3
    bands = middles - scale * (1e3 * lsb_khz / 2 - ENDS_UNITS * unit)
    weights = [lsb_khz * (1 << bit) for bit in range(FINE_BITS)]
    values = band_set(bands, weights, unit, band=MIDDLE)
    values["generated"] = GENERATED
    return values


def sets():
    found = {name: parameter_set(*values) for name, values in CORNERS.items()}
    found["high"] = parameter_set(*CORNERS["tt"], offset=HIGH)
    found.update({name: measured_set(*values) for name, values in MEASURED.items()})
    return found


def main():
    folder = Path(__file__).parent
    for name, values in sets().items():
        (folder / f"logic_plant_{name}.json").write_text(json.dumps(values, indent=1) + "\n")


if __name__ == "__main__":
    main()
