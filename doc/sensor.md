# Sensor core

The core is a diode-connected pfet_01v8 (16 fingers of 4/16 um, body on VSENS) stacked on a diode-connected nfet_01v8 (32 fingers of 48/0.5 um) across the 0.9 V VSENS tap, with a 1 pF MIM filter on the midpoint vctat. Both devices run in weak inversion at every corner and temperature. The midpoint falls because the lower device is about 770 times wider for its length than the upper one, so the logarithm of their strength ratio outweighs the threshold part of the slope, which rises in this kit.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| vctat at 0 C (V) | 0.1437 | 0.1479 | 0.1393 | 0.1112 | 0.1763 |
| vctat at 70 C (V) | 0.1236 | 0.1286 | 0.1186 | 0.0916 | 0.1559 |
| bare-core error after the 0 and 70 C trim, worst of 20, 35 and 50 C (C) | -0.46 | -0.83 | +0.21 | -0.44 | -0.41 |

The table comes from the `sensor` bench on the extracted layout (`signoff sim signoff/elbtherm.toml sensor --corner C`). The schematic gives the same levels at 0 C and levels 0.07 to 0.12 mV lower at 70 C, because its one-finger devices each carry a whole drain, where the drawn rows share them. The bench also prints the core current and the gm/ID of both devices at 0 and 70 C. The lower device stays at 23 /V or more and the upper one at about 16.5 /V, which is the weak-inversion limit of the pfet_01v8 flavour at 70 C (its slope factor is about 1.8).

## Choice of devices

`make sensor-candidates` runs tools/sensor_candidates.py, which sweeps bare cores at the five corners from 0 to 70 C. Every finger is written as a device of its own, as Magic extracts it, and finger width is swept with length and count. For each candidate it prints slope, level, spread, the current at ss and sf at 0 C, the gm/ID of both devices and the trimmed error, and for a shortlist the output sigma over 40 seeds, the VGS sigma of each device and the start-up time with the filter.

The targets of the plan cannot all be met in this kit. The candidates that keep both devices at 20 /V of gm/ID, bow by at most 0.3 C at tt and 1.0 C everywhere and stay above 0.15 V pass far less current than start-up needs. A thick-oxide lower device raises the level by about 0.1 V, but on channels long enough for weak inversion it carries only about 10 pA per pF of its own gate capacitance at ss and sf at 0 C, against the 55 pA/pF that settling within 2 ms needs. The chosen core therefore uses thin-oxide devices and meets the locked rows with margin (start-up, output sigma, window, resolution and trimmed error), at the cost of a level below the plan's 0.15 V and an upper device at 16.5 /V.

The shortlist of the last sweep (`make sensor-candidates`, 4278 candidates; 142 of them stay at or above 0.09 V, fall by at least 0.2 mV/C at every corner and bow by at most 1.3 C at tt and 2.8 C everywhere) is shown in part below, in order of start-up time with 2 pF of filter, bare core. None of the 4278 meets all four targets of the plan. The two rows with a pfet_01v8_lvt upper device start fastest but run it out of weak inversion (gm/ID near 5 /V). The chosen core is half of the last row (the same ratio, so the same level, slope and bow, at half the current and area), which with 1 pF of filter and the buffer as load starts in 1.07 ms at ss and 0 C (startup bench, extracted).

| lower (W/L, fingers) | upper (W/L, fingers) | tt mV/C | worst mV/C | vctat V | spread mV | least nA | most nA | gm/ID lower | gm/ID upper | bow tt C | bow worst C | sigma vctat mV | sigma VGS upper mV | sigma VGS lower mV | start-up us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt 3072/0.5 (64 x 48) | pfet_01v8_lvt 4/8 (1 x 4) | -0.882 | -0.743 | 0.116 to 0.282 | 166 | 138.648 | 1747.9 | 24.5 | 4.8 | 1.24 | 2.58 | 0.40 | 1.77 | 0.13 | 38 |
| nfet_01v8_lvt 3072/1 (64 x 48) | pfet_01v8_lvt 4/8 (1 x 4) | -0.796 | -0.663 | 0.125 to 0.279 | 154 | 137.499 | 1676.1 | 25.7 | 4.8 | 1.28 | 2.77 | 0.29 | 1.58 | 0.10 | 42 |
| nfet_01v8 6144/0.5 (128 x 48) | pfet_01v8 128/8 (32 x 4) | -0.285 | -0.274 | 0.092 to 0.176 | 85 | 2.652 | 138.5 | 23.3 | 16.5 | 0.62 | 1.04 | 0.08 | 0.19 | 0.06 | 482 |
| nfet_01v8 4096/0.5 (256 x 16) | pfet_01v8 128/8 (32 x 4) | -0.248 | -0.235 | 0.101 to 0.184 | 83 | 2.196 | 117.4 | 23.3 | 16.7 | 1.02 | 1.61 | 0.09 | 0.19 | 0.07 | 494 |
| nfet_01v8 3072/0.5 (64 x 48) | pfet_01v8 128/8 (32 x 4) | -0.226 | -0.214 | 0.108 to 0.189 | 81 | 1.929 | 104.3 | 23.3 | 16.9 | 0.90 | 1.40 | 0.09 | 0.16 | 0.09 | 518 |
| nfet_01v8 12288/0.5 (256 x 48) | pfet_01v8 128/4 (32 x 4) | -0.255 | -0.244 | 0.094 to 0.178 | 84 | 5.433 | 299.7 | 23.3 | 16.5 | 0.90 | 1.45 | 0.10 | 0.25 | 0.05 | 550 |
| nfet_01v8 6144/0.5 (128 x 48) | pfet_01v8 64/4 (16 x 4) | -0.255 | -0.244 | 0.094 to 0.178 | 84 | 2.716 | 149.8 | 23.3 | 16.5 | 0.90 | 1.45 | 0.17 | 0.33 | 0.06 | 600 |
| nfet_01v8 3072/0.5 (64 x 48) | pfet_01v8 64/8 (16 x 4) | -0.285 | -0.274 | 0.092 to 0.176 | 85 | 1.326 | 69.3 | 23.3 | 16.5 | 0.62 | 1.04 | 0.12 | 0.25 | 0.08 | 654 |
| nfet_01v8 3072/0.5 (64 x 48) | pfet_01v8 32/4 (8 x 4) | -0.255 | -0.244 | 0.094 to 0.178 | 84 | 1.358 | 74.9 | 23.3 | 16.5 | 0.90 | 1.45 | 0.23 | 0.56 | 0.10 | 698 |
| nfet_01v8 3072/0.5 (64 x 48) | pfet_01v8 128/12 (32 x 4) | -0.262 | -0.250 | 0.099 to 0.182 | 83 | 1.555 | 82.0 | 23.3 | 16.7 | 0.63 | 1.04 | 0.08 | 0.15 | 0.08 | 738 |
| nfet_01v8 3072/0.5 (64 x 48) | pfet_01v8 128/16 (32 x 4) | -0.287 | -0.276 | 0.092 to 0.176 | 85 | 1.334 | 69.1 | 23.3 | 16.5 | 0.46 | 0.82 | 0.07 | 0.12 | 0.10 | 940 |

Finger width matters as much as the ratio. The kit's threshold shift has a narrow-width term in the width of an instance, so narrow fingers, each extracted as a device of its own, bow the core about three times as much as 48 um fingers of the same total.

## Earlier cores

The first core was a pfet_01v8_lvt (one 4 um finger, L = 20 um) on an nfet_01v8 of 48 fingers of 4/0.25 um with 4.2 pF of filter. Its upper device ran about 0.3 V above threshold, its current rose about sixfold from 0 to 70 C, and the chain read 4.17 C low at 35 C at tt after the trim (chain bench, schematic). The second, nfet_01v8 1024/0.5 in 256 fingers of 4 um under pfet_01v8 32/8 with 2 pF, read within 1.05 C at tt on its schematic but 2.19 C at tt and 3.57 C at ss once drawn and extracted, which showed the narrow-finger effect above.
