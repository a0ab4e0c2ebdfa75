# Temperature slope of a supply-independent bias

## What failed

The first `dco_bias` held the tail current within 2 % from -40 to 125 °C at tt (4.69, 4.70 and 4.60 mA with the tail drain at 0.44 V, cells of commit 2490716), because the slopes of its resistor and of the diode's gate voltage cancel. A constant-gm bias, the usual supply-independent choice, goes as 1/(µR²), about 1.5 times its 27 °C value at 125 °C and 0.7 times at -40 °C. At -72 kHz/µA that takes about 170 MHz off the top of the range at ss_hot.

## Cause

A supply-independent current needs a voltage reference and a resistor, and its temperature slope is the difference of theirs. The kit's model files give res_xhigh_po a body tc1 of -1.47e-3 - 5e-7·Rsheet (-2.47e-3 /K at 2 kΩ/sq) and tc2 2.7e-6, which would cancel the falling gate voltage of a device in weak inversion. ngspice does not apply that coefficient, because the body is a resistor whose value is an expression of its voltages. A 1 µm by 20 µm xhigh_po measured 42.39, 42.40 and 42.37 kΩ at -40, 27 and 125 °C, and only its heads' coefficient (-4.3e-4) shows. A design that leans on the xhigh_po slope cannot be checked in simulation.

## Fix

The reference resistor is res_high_po (body tc1 0.514e-3, tc2 1.22e-6, tnom 30 °C, which ngspice applies), and the reference device xmref (1.6 µm by 4 µm at 11.4 µA, about 28 µA per square) is biased above its zero-tc density (about 14 µA per square, measured at L 1 µm), where its gate voltage rises with temperature at about the resistor's rate. On `benches/dco_bias_tb.sp` (commit 13800ce, tail drain at 0.44 V) the tail current is 4.67, 4.75 and 4.69 mA at -40, 27 and 125 °C at tt, 4.30, 4.35 and 4.27 mA on the ss models at 1.71 V, and 5.28, 5.40 and 5.40 mA on the ff models at 1.89 V. Against the first bias this is -0.3 to +2.0 % at tt, +13.8 to +14.2 % on ss and -10.6 to -5.8 % on ff. The old current fell with vdd at ss_hot and rose with it at ff_cold, which the new one does not, so the corners spread less. The ss_hot surplus (0.52 mA) lies within the 2 mA that the top of the range allows there, and at ff_cold the current is lower than before, so the top of the range rises there rather than falls.
