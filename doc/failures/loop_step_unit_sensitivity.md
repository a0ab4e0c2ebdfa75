# The reference step's settling does not follow a doubled unit at every corner

## What failed

`settle_error_pct` takes the worse of the acquisition step and a 1 ps reference step on tracking cycle 330, so that a wrong proportional unit in the model moves the figure. The unit test `test_a_unit_read_at_twice_its_value_moves_the_step_settling` runs the model (noiseless, `model/loop.py` on the merged logic with GEAR_TRK.units_per_lsb from the bench's rule) on the settling runs' starts of commit 995a944 and doubles the unit, holding everything else. The step's settling, from the first moved reference edge to the balance crossing, moved by:

| Start | units_per_lsb | right unit (cycles) | doubled unit (cycles) | change |
|---|---|---|---|---|
| tt, 9.597 kHz | 8 (used as 7) | 12.25 | 7.94 | 35.2 % |
| ss_hot, 10.186 kHz | 8 (used as 7) | 14.44 | 7.13 | 50.6 % |
| ff_cold, 10.017 kHz | 8 (used as 7) | 10.60 | 9.95 | 6.1 % |

Only tt falls inside the expected 30 to 45 %. On the logic with its verdicts registered (merged at commit 91f35ae) the same test reads 39.1, 44.0 and 15.0 %, so ss_hot now falls inside and only ff_cold stays a listed miss. In the `loop` bench's runs of commit 421d49a (resized unit, units_per_lsb 4, the model on each settling run's own start) the doubled unit moved the step's settling from 13.26 to 8.09 cycles at tt (39.0 %), from 11.92 to 5.32 at ss_hot (55.4 %) and from 11.57 to 6.24 at ff_cold (46.1 %). The same sensitivity to the limit cycle's phase set that run's `settle_error_pct` of 19.09 % at ss_hot, within one point of its limit (`doc/blocks/loop.rst`). At ff_cold a doubled unit moves the figure by less than its 20 % limit, so the row would not see it there. The same runs with the unit 1.7 times larger, as for the resized unit, gave 28.8, -17.8 and 34.0 %, and with units_per_lsb 0 (the eighth-LSB centres) 49.5, 50.5 and 20.1 %.

## Cause

A 1 ps step is about the size of the tracking gear's limit cycle, 0.1 to 0.9 ps peak to peak, so the step's start depends on where the limit cycle stands when the reference moves. The integral also moves the centre by whole units a few cycles into the slew, so the slew rate follows the integral's fraction as much as the unit. In the model at ss_hot with a 17.3 kHz unit and the logic before units_per_lsb, the moved edge met the limit cycle at +0.06 ps with the right unit and at -0.13 ps with twice the unit. The doubled unit therefore had 1.39 ps to slew off against 0.87 ps, the right unit's centre rose by two units six cycles into the slew, and both reached the balance point at 9.1 cycles.

## Fix

Not fixed. The ff_cold case stays in the test as a listed miss (ss_hot was one until the logic's registered verdicts moved it to 44.0 %). A 2 ps step, tried in the model with the logic before units_per_lsb, moved by 1 to 47 % over the same starts at both unit sizes and was not adopted, and the step stays at about 1 ps so that the tracking gear slews it off well inside its run limit (finding E1). What catches a wrong unit at every corner today is the unit read on transistors, which must lie within 20 % of the fitted one.
