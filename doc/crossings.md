# Crossings

The five locked corners tie process, supply, temperature and passives together, so several combinations that the specification's ranges allow are never simulated there. Before the corners count as closed, the shortest bench of each block is run once, outside CI, at the four crossings below (see elbtherm architecture, section Verification). Every crossing holds VSENS at 0.9 V.

| Crossing | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | 0 | low |
| ff_hot_low_supply | ff | 1.62 | 70 | nominal |
| ff_high_rc | ff | 1.98 | 70 | high |
| ss_hot_high_rc | ss | 1.62 | 70 | high |

The configuration benches/crossings.toml holds these corners, the library, cells and benches of the models configuration, and the rows that the benches below feed, with the specification's limits. It lies outside signoff/, because CI runs `signoff run` on every configuration there. The rows that the specification states at tt alone (converts_typical, trim_error_typical and its stretch) have no corner here and are left out, as are the rows of the spread, power, model, logic and flow benches, which do not run here.

## Runs

The benches run in one call on three cores:

```
signoff sim benches/crossings.toml sensor comparator loop startup window chain \
    --corner ss_cold_low_rc,ff_hot_low_supply,ff_high_rc,ss_hot_high_rc -j 3 \
    --out build/crossings/extracted > build/crossings/extracted_summary.txt
```

This is the extracted run. It simulates the extracted netlists of the drawn sensor and buffer, with the DAC, comparator and kit logic cells from their schematics. It took 14 min 46 s and exited with 1 because trim_error was missed (see Failures).

An earlier call of the same command, made before the sensor and buffer were drawn, wrote to build/crossings/runs and ran every block from its schematic, with an estimated wire load on vctat. That schematic run took 10 min 13 s. Its rows are given at the end, because it is the run in which the chain once stopped.

Not every bench sees every part of a crossing. The sensor, window and chain decks step through their own temperatures, and the loop and startup rows run at 0 and 70 C, so the crossing's own temperature reaches the comparator bench alone. The comparator row runs at 1.62, 1.8 and 1.98 V whatever the crossing's supply, and the sensor deck has no VDD supply. The sensor bench therefore depends on the process only. The window and chain benches see the same supply at both ss crossings, where R and C hardly matter, so they give nearly equal figures there. signoff runs a deck without `{vdd}` at corners of different vdd only when a row says why, so the configuration carries the figure-only row sensor_slope with that reason.

## Rows

Extracted run, with the extracted sensor and buffer and the schematic DAC and comparator. Each entry is the worst value at that crossing.

| Row | Limit | ss_cold_low_rc | ff_hot_low_supply | ff_high_rc | ss_hot_high_rc |
|---|---|---|---|---|---|
| converts | at least 4 steps | 4, met | 4, met | 4, met | 4, met |
| trim_error | at most 3.0 C | 3.57 C, missed | 1.17 C, met | 1.65 C, met | 3.57 C, missed |
| resolution | at most 0.5 C/code | 0.476, met | 0.409, met | 0.412, met | 0.476, met |
| trim_error_stretch (stretch) | at most 2.0 C | 3.57 C, missed | 1.17 C, met | 1.65 C, met | 3.57 C, missed |
| comparator_decision | at most 0.25 LSB | 0.136, met | 0.136, met | 0.136, met | 0.136, met |
| window_top | at least 10 %, 3 sigma | 35.9 %, met | 44.3 %, met | 44.3 %, met | 35.9 %, met |
| window_bottom | at least 10 %, 3 sigma | 42.9 %, met | 32.4 %, met | 32.4 %, met | 42.9 %, met |
| buffer_stability | at least 60 deg | 73.6 deg, met | 74.2 deg, met | 74.5 deg, met | 74.0 deg, met |
| startup | at most 2000 us | 707 us, met | 425 us, met | 459 us, met | 999 us, met |
| sensor_slope (figure only) | none | -0.223 mV/C | -0.260 mV/C | -0.260 mV/C | -0.223 mV/C |

## Sensor

Bare core from 0 to 70 C, extracted run, extracted sensor. The two ss crossings and the two ff crossings print the same figures, so each pair has one column.

| Figure | Unit | ss_cold_low_rc, ss_hot_high_rc | ff_hot_low_supply, ff_high_rc |
|---|---|---|---|
| vctat_0c | V | 0.15767 | 0.14836 |
| vctat_70c | V | 0.14206 | 0.13014 |
| slope_mv_per_c | mV/C | -0.22295 | -0.26034 |
| current_0c_na | nA | 0.51549 | 1.0827 |
| current_70c_na | nA | 16.185 | 28.647 |
| error_20c | C | -3.7813 | -1.364 |
| error_35c | C | -3.7058 | -1.1742 |
| error_50c | C | -2.4764 | -0.63045 |
| bare_trim_error_c | C | -3.7813 | -1.364 |
| gm_id_lower_0c | 1/V | 28.333 | 28.744 |
| gm_id_lower_70c | 1/V | 23.64 | 24.066 |
| gm_id_upper_0c | 1/V | 25.74 | 23.303 |
| gm_id_upper_70c | 1/V | 17.398 | 16.784 |

## Comparator

Decisions on the array's top plate at the chain's transient settings, extracted run, schematic comparator and DAC. Every run simulated 400 us (simulated_us) and resolved a band of 15 uV (resolved_uv), which is 0.13593 LSB (resolved_lsb) against a quarter code of 27.588 uV (quarter_code_uv). out_k, the comparator output sampled at each decision, ranged from at most 0.11 mV below ground to at most 0.2 mV above the supply.

| Crossing | VDD (V) | trip_uv (uV) | points_per_us | seconds_per_us |
|---|---|---|---|---|
| ss_cold_low_rc | 1.62 | 105 | 72.718 | 0.1792 |
| ss_cold_low_rc | 1.8 | 150 | 73.195 | 0.1820 |
| ss_cold_low_rc | 1.98 | 210 | 73.395 | 0.1773 |
| ff_hot_low_supply | 1.62 | 225 | 68.740 | 0.1653 |
| ff_hot_low_supply | 1.8 | 330 | 70.123 | 0.1729 |
| ff_hot_low_supply | 1.98 | 435 | 70.353 | 0.1754 |
| ff_high_rc | 1.62 | 195 | 68.580 | 0.1679 |
| ff_high_rc | 1.8 | 300 | 69.843 | 0.1680 |
| ff_high_rc | 1.98 | 405 | 70.478 | 0.1654 |
| ss_hot_high_rc | 1.62 | 105 | 70.155 | 0.1686 |
| ss_hot_high_rc | 1.8 | 150 | 70.960 | 0.1708 |
| ss_hot_high_rc | 1.98 | 195 | 71.590 | 0.1739 |

## Window

Buffered output with the array sampling, 40 seeds at each crossing, extracted run. Each entry gives the least and greatest value over the seeds, with the sigma in parentheses. The two ss crossings agree to the digits shown except where both are given.

| Figure | Unit | ss_cold_low_rc, ss_hot_high_rc | ff_hot_low_supply | ff_high_rc |
|---|---|---|---|---|
| vbuf_0c | V | 0.15749 to 0.16343 (0.00131) | 0.14805 to 0.15397 (0.00131) | 0.14808 to 0.154 (0.00131) |
| vbuf_25c_mv | mV | 152.61 to 158.46 (1.29) | 141.75 to 147.58 (1.29) | 141.78 to 147.62 (1.29) |
| vbuf_35c | V | 0.15026 to 0.15608 (0.00128) | 0.13905 to 0.14484 (0.00128) | 0.13908 to 0.14488 (0.00128) |
| vbuf_70c | V | 0.14145 to 0.14714 (0.00125) | 0.12951 to 0.13517 (0.00124) | 0.12955 to 0.13521 (0.00124) |
| top_margin_pct | % | 36.968 to 42.221 (1.16) | 45.333 to 50.573 (1.16) | 45.31 to 50.551 (1.16) |
| bottom_margin_pct | % | 43.587 to 48.623 (1.11) | 33.018 to 38.028 (1.1) | 33.05 to 38.064 (1.1) |
| trim_error_35c_c | C | -3.4569 to -3.3717 (0.0233) | -1.0319 to -0.97758 (0.0129) | -1.0447 to -0.9885 (0.0129) |
| vctat_trim_error_35c_c | C | -3.7545 to -3.6604 (0.0213) | -1.2021 to -1.149 (0.0121) | -1.2021 to -1.149 (0.0121) |
| buffer_bow_35c_c | C | 0.24998 to 0.32338 (0.018), ss_hot_high_rc from 0.25024 | 0.15352 to 0.18414 (0.00775) | 0.14345 to 0.16979 (0.00695) |

The rows take the mean less three sigma. The mean plus three sigma is 42.91 % (top) and 49.56 % (bottom) at the ss crossings, 51.26 % and 38.96 % at ff_hot_low_supply, and 51.24 % and 39.00 % at ff_high_rc.

## Loop

Loop gain of the unity buffer, extracted run, extracted buffer. phase_at_unity is printed too and equals the phase margin less 180 deg.

| Crossing | Temperature (C) | DAC sampling: phase_margin_deg | unity_hz | DAC off: phase_margin_deg | unity_hz | dc_gain_db |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | 0 | 86.97 | 135.6 k | 73.78 | 596.1 k | 36.14 |
| ss_cold_low_rc | 70 | 86.19 | 132.3 k | 73.58 | 555.8 k | 34.56 |
| ff_hot_low_supply | 0 | 88.20 | 115.7 k | 74.24 | 574.5 k | 35.55 |
| ff_hot_low_supply | 70 | 87.64 | 113.2 k | 74.22 | 533.7 k | 33.25 |
| ff_high_rc | 0 | 89.26 | 101.9 k | 74.59 | 566.9 k | 35.53 |
| ff_high_rc | 70 | 88.82 | 99.25 k | 74.48 | 525.3 k | 33.19 |
| ss_hot_high_rc | 0 | 89.09 | 92.27 k | 74.46 | 514.5 k | 36.14 |
| ss_hot_high_rc | 70 | 88.56 | 90.51 k | 73.97 | 482.2 k | 34.56 |

## Startup

Time until the buffered output stays within 0.1 mV of its final value, in us (settle_us, also printed in seconds as settle_s), extracted run.

| Crossing | Temperature (C) | Sensor supply after main supply | Main supply after sensor supply |
|---|---|---|---|
| ss_cold_low_rc | 0 | 707.5 | 657.9 |
| ss_cold_low_rc | 70 | 105.2 | 94.97 |
| ff_hot_low_supply | 0 | 359.7 | 424.9 |
| ff_hot_low_supply | 70 | 92.11 | 80.47 |
| ff_high_rc | 0 | 459.1 | 389.8 |
| ff_high_rc | 70 | 94.13 | 80.76 |
| ss_hot_high_rc | 0 | 998.6 | 828.5 |
| ss_hot_high_rc | 70 | 112.5 | 99.01 |

The slowest start is at ss with high R and C and 0 C. Because the row runs at both temperatures, that case is the locked ss corner itself, and at 70 C the start takes about a tenth as long.

## Chain

Codes of the whole chain and errors after the trim at 0 and 70 C, extracted run. The suffixes low and high mark the runs at 35 C on 1.62 V and 1.98 V. Both ss crossings printed the same figures.

| Figure | Unit | ss_cold_low_rc, ss_hot_high_rc | ff_hot_low_supply | ff_high_rc |
|---|---|---|---|---|
| code_0c | | 624 | 538 | 536 |
| code_20c | | 589 | 492 | 491 |
| code_35c | | 558 | 455 | 454 |
| code_50c | | 524 | 417 | 416 |
| code_70c | | 477 | 367 | 366 |
| code_35c_low | | 558 | 455 | 455 |
| code_35c_high | | 557 | 453 | 454 |
| error_20c_c | C | -3.3333 | -1.1696 | -1.4706 |
| error_35c_c | C | -3.5714 | -1.0234 | -1.2353 |
| error_50c_c | C | -2.3809 | -0.46784 | -0.58823 |
| error_35c_low_c | C | -3.5714 | -1.0234 | -1.6471 |
| error_35c_high_c | C | -3.0952 | -0.20468 | -1.2353 |
| falling_steps | | 4 | 4 | 4 |
| trim_error_c | C | 3.5714 | 1.1696 | 1.6471 |
| resolution_c | C/code | 0.47619 | 0.40936 | 0.41176 |

## Failures

### Trimmed error at ss on the extracted sensor

trim_error (3.0 C) and its stretch (2.0 C) were missed at both ss crossings with 3.57 C at 35 C in the extracted run. Every block kept working there. The miss is set by the bow of the core, because the bare extracted core already reads 3.71 C low at 35 C after its own trim (sensor bench), and the buffer takes only 0.25 to 0.32 C off that (window bench). In the schematic run the same core read 1.49 C low and the chain reached 1.54 C. The chain sweeps its own temperatures, so the miss depends on the ss process at 1.62 V and not on the crossing's temperature or passives, and the locked ss corner (1.62 V, high R and C) runs the chain under the same conditions.

The extracted sensor contains its lower device as 256 single-finger nfet_01v8 devices (W = 4 um, L = 0.5 um), where the schematic contains one device of 256 fingers. The sensor deck was run with ngspice alone at ss with the extracted netlist's devices exchanged one group at a time. With the lower device as one 256-finger device the bare core reads 1.22 C low at 35 C, and with only the lower device as single-finger devices (one instance with m = 256) it reads 4.02 C low. The form of the upper device moves the error by about 0.3 C either way. The cause is therefore taken to be the way the kit's nfet_01v8 model treats single-finger devices against one multi-finger device of the same total width in weak inversion, and not the parasitic capacitance, which does not act at the operating point. No design file was changed.

### Lost DONE in the schematic run

At ff_hot_low_supply in the schematic run, the post of the chain bench stopped with "chain_35c_low.raw: 0 conversions finished, 1 expected", so that run holds no chain figures for that crossing. The failing transient is the run at 35 C on 1.62 V, which at this crossing repeats the nominal 35 C run. In it VALID rose at 125 us and the code bits settled to 462, the code of the nominal 35 C run, but DONE stayed below 4 nV. The SAR logic sets done on the same clock edge as valid and the code, so the conversion finished and only the rising edge of done was lost on its way out of the d_cosim instance.

The failure did not come back. The same deck, with the same netlists and logic library, raised done in that transient when run again with ngspice alone and two more nodes saved, and so did two shorter decks holding only the reset run and the low-supply run, or the low-supply run alone. A rerun of the chain through signoff at that crossing alone (`--corner ff_hot_low_supply -j 1 --out build/crossings/chain_rerun`, 3 min 14 s) met every chain row, and the extracted run converted at every crossing. The number of time points of a transient also differs by a few between runs of the same deck (5338 in the failing transient against 5364 in the repeats), so these simulations are not exactly repeatable. The cause is therefore taken to be an intermittent fault of the logic co-simulation in the sixth of the seven transients of one ngspice session, most likely output state of the d_cosim instance that is carried across `reset`, and not a fault of the circuit at this crossing.

## Schematic run

Rows of the schematic run, every block from its schematic. The ff_hot_low_supply chain entries are from the rerun of the chain at that crossing.

| Row | Limit | ss_cold_low_rc | ff_hot_low_supply | ff_high_rc | ss_hot_high_rc |
|---|---|---|---|---|---|
| converts | at least 4 steps | 4, met | not measured (rerun 4, met) | 4, met | 4, met |
| trim_error | at most 3.0 C | 1.54 C, met | not measured (rerun 0.6 C, met) | 1.00 C, met | 1.39 C, met |
| resolution | at most 0.5 C/code | 0.440, met | not measured (rerun 0.400, met) | 0.400, met | 0.443, met |
| trim_error_stretch (stretch) | at most 2.0 C | 1.54 C, met | not measured (rerun 0.6 C, met) | 1.00 C, met | 1.39 C, met |
| comparator_decision | at most 0.25 LSB | 0.136, met | 0.136, met | 0.136, met | 0.136, met |
| window_top | at least 10 %, 3 sigma | 35.4 %, met | 43.3 %, met | 43.3 %, met | 35.4 %, met |
| window_bottom | at least 10 %, 3 sigma | 43.5 %, met | 34.0 %, met | 34.1 %, met | 43.5 %, met |
| buffer_stability | at least 60 deg | 73.9 deg, met | 74.3 deg, met | 74.6 deg, met | 74.1 deg, met |
| startup | at most 2000 us | 646 us, met | 410 us, met | 440 us, met | 912 us, met |
| sensor_slope (figure only) | none | -0.241 mV/C | -0.267 mV/C | -0.267 mV/C | -0.241 mV/C |

The comparator figures of the schematic run equal those of the extracted run apart from seconds_per_us, since the comparator and DAC are schematics in both. Every other figure of the schematic run is in its summary, build/crossings/summary.txt.
