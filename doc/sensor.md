# Sensor core

The core is a diode-connected pfet_01v8_lvt (L = 20 um, one 4 um finger, body on VSENS) stacked on a diode-connected nfet_01v8 (L = 0.25 um, 48 fingers of 4 um) across the 0.9 V VSENS tap, with a 4.2 pF MIM filter on the midpoint vctat. The lower device runs in weak inversion about 0.3 V below its threshold. Its gate-source voltage, at the current that the upper device passes, carries the falling slope.

## Choice of devices

The candidates were swept bare at tt, ss, ff, sf and fs, at 0 and 70 C, with ngspice set up as signoff sets it (`make sensor-candidates`, which runs tools/sensor_candidates.py and prints the whole table of 148 candidates). Fingers are 4 um wide throughout.

With equal lengths (1, 2, 4 and 8 um) and the strength ratio set by fingers (8:1, 1:1 and 1:4), none of the 72 pairs falls at every corner. The steepest of them reaches only -0.031 mV/C at tt and rises at its worst corner (+0.069 mV/C). This is the case of the plan's first review finding: the PMOS threshold falls faster with temperature than the NMOS one, and the log term of a finger ratio cannot outweigh it at a usable level.

A falling core needs a short, wide lower device under a long, narrow upper one, so that the width-to-length ratio of the lower device exceeds that of the upper one by three to four decades. Only pfet_01v8_lvt keeps vctat above 0.25 V in that arrangement. Lower devices of flavour nfet_01v8_lvt give steeper slopes but put vctat near 0.17 V. The steepest candidates that keep vctat at or above 0.25 V at every corner and temperature and pass at least 0.5 nA at ss and sf at 0 C are these.

| Lower device | Upper device | tt slope (mV/C) | Worst slope (mV/C) | Lowest vctat (V) | Least current (nA) | Most current (nA) |
|---|---|---|---|---|---|---|
| nfet_01v8, 0.25 um, 48 fingers | pfet_01v8_lvt, 20 um, 1 finger | -0.587 | -0.431 | 0.252 | 8.5 | 285 |
| nfet_01v8, 0.25 um, 64 fingers | pfet_01v8_lvt, 15 um, 1 finger | -0.587 | -0.430 | 0.252 | 11.4 | 381 |
| nfet_01v8, 0.18 um, 48 fingers | pfet_01v8_lvt, 15 um, 1 finger | -0.582 | -0.428 | 0.257 | 10.3 | 363 |
| nfet_01v8, 0.18 um, 32 fingers | pfet_01v8_lvt, 20 um, 1 finger | -0.566 | -0.415 | 0.261 | 7.4 | 265 |

The first row is used. Its shallowest slopes are at sf (-0.43 mV/C) and ss (-0.45 mV/C). The model of pfet_01v8_lvt ends at L = 20 um, so a longer upper device was not available.

## What the choice costs

The plan asked for both devices in weak inversion everywhere and for at most 25 nA at ff and fs at 70 C. Neither holds. The upper device runs about 0.3 V above its threshold, so the core passes 80 nA at tt and 35 C and 285 nA at fs and 70 C (about 0.07 uW at tt against a budget of 0.01 uW). The level of vctat also spreads more between sf and fs than the plan expected (0.28 V to 0.42 V at 0 C), because it now follows the NMOS threshold almost one for one. That spread widens the window and so sets the resolution at the shallow corners (see the results in the README).
