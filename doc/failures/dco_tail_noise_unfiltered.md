# Unfiltered tail gate

## What failed

+4 µA into nbias raised the tail current by 81 µA and lowered the frequency by 5.8 MHz at tt (about -72 kHz/µA). The 22.7:1 mirror of the first `dco_bias` put 0.68 nA/√Hz on the tail current at 1 MHz, about -89 dBc/Hz, 28 dB above the tank's own -116.9 dBc/Hz.

## Cause

The mirror diode drove the tail gate directly, so the noise of the reference resistor, the diode and the mirror reached the tail multiplied by the mirror ratio, with no pole below the tank's half-bandwidth.

## Fix

nbias is the tail gate and sits behind an RC filter: xrfilt (res_high_po, 2.3 MΩ) and about 15 pF to vss (two stacked MIM plates of 56 µm and the tail's own gate). On `benches/dco_bias_tb.sp` (commit 13800ce, `.noise`) the bias adds 49 pA/√Hz at 1 MHz to the tail current at tt, 37 pA at ss_hot and 65 pA at ff_cold, nearly all of it the filter resistor's thermal noise. With -71 kHz/µA this is about -112 dBc/Hz at 1 MHz at tt (estimate). The tail transistor's own noise is now the larger part (138 pA/√Hz at 1 MHz at tt, mostly flicker), and it belongs to the core.

A fast-charge switch (xmfast) shorts xrfilt for 1.6 to 3.0 µs after en rises, timed by xrdelay and xcdelay. nbias is then within 0.2 mV of its final value 0.30 to 0.82 µs after en, and the switch leaves it 41 to 92 µV off when it opens.

Four traps were met on the way:

- The xhigh_po model in ngspice gives its body no thermal noise, so a 4.6 MΩ xhigh_po filter showed no resistor noise in `.noise`. The filter uses res_high_po, whose noise and temperature coefficient the simulator applies.
- An nfet gate used as the filter capacitor leaked 0.12 nA per 500 µm² at 125 °C in the model, which shifted nbias by 1.8 mV across a 4.6 MΩ filter resistor at tt and 125 °C after the switch opened. The filter capacitor is MIM.
- A 0.42 µm switch had about 30 kΩ of on-resistance at ss_hot (source at 0.75 V, gate at 1.71 V) and left nbias 0.44 mV short when the pulse ended. The switch is 2 µm wide.
- With an nfet gate as the delay capacitor the one-shot gave a 30 ns pulse, because the gate capacitance below threshold is small. The delay capacitor is MIM.
