# DCO frequency follows vdd through the bias

## What failed

With the first `dco_bias`, vdd_dco at 1.79, 1.80 and 1.81 V moved the DCO by -3.4 MHz per 10 mV at tt (about -340 MHz/V). One millivolt on the supply is five fine LSB, which the tracking gear takes some 160 reference cycles to absorb.

## Cause

The bias current was set by a resistor from vdd into the mirror diode, so it was (vdd - Vgs)/R and moved by about 1 % per 10 mV. On the fixture of `benches/dco_bias_tb.sp` (tail drain at 0.44 V) the cells of commit 2490716 gave 4.70 mA of tail current at tt, and the tail current rose by 43.6 µA per 10 mV of supply (36.3 µA at ss_hot, 52.0 µA at ff_cold).

## Fix

The bias is now a threshold-referenced loop: xmref's gate voltage is held across xrref, and the loop forces xmref to carry the resistor's current, so neither depends on vdd to first order. Both pfets that set the loop's two currents have their drains near 1 V, so their channel-length modulation cancels, and no cascode is needed. On `benches/dco_bias_tb.sp` (commit 13800ce) the tail current moves by -0.30 µA per 10 mV at tt, -0.55 µA at ss_hot and -0.17 µA at ff_cold, about 145 times less than before at tt.

Two first cuts failed on the way. A loop that stacked a source follower and a pfet diode above the reference device had no headroom at 1.71 V, because a long pfet of this kit needs 1.1 to 1.3 V of Vsg at 10 µA. The loop of xmref, xmgain and the pfet mirror then latched at 15 to 35 mA of tail current in `.op` at some corners, because xmpref ran into triode near vdd while xmgain could still pull the mirror harder. The degeneration resistor xrgain limits the loop current to about three times its value, below what xmref can sink at that gate voltage, and the latched state is gone. Without a compensation capacitor the loop oscillated with 180 mV on the diode node (xcmiller, 0.5 pF between sense and ref, fixes it).
