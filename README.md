# elbtherm

elbtherm is a die-temperature monitor IP for the sky130 analog island of a battery-charger power-management chip. It feeds the charger's thermal policy from 0 to 70 C. A two-transistor CTAT core turns temperature into a voltage, a unity buffer copies it onto a 10-bit binary capacitor DAC, and a StrongARM comparator under SAR logic converts it at 10 kS/s. The code falls as temperature rises and is read after a two-point trim at 0 and 70 C.

```
 VSENS ─┬────────────┐             VDD domain
        │ pfet_01v8_lvt │   buffer           DAC, bottom-plate sampling          comparator
        │ nfet_01v8  ├─vctat─►(+) 5T OTA ─vbuf─► 1024 Cu on vbuf|VREFP|VREFN ─top─►(−) StrongARM ─cmp─┐
        │ 4.2 pF     │        (−)◄──┘  1 pF                          VREFN ────►(+) + SR latch      │
 VSS ───┴────────────┘         IBIAS mirror          ▲ sample, sample_top, dac[9:0]   ▲ cmp_clk     │
                                                     └─────── SAR logic (rtl/sar_ctrl.sv) ◄──────────┘
                                        CLK, START, RST_N ─►           ─► CODE[9:0], DONE, VALID
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. `signoff run signoff/elbtherm.toml` is the whole sign-off; `signoff sim signoff/elbtherm.toml BENCH --corner C` runs one bench.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| converts_typical, converts | code falls over 4 steps | falls over all 4 steps at every corner (tt: 591, 545, 506, 462, 398 from 0 to 70 C; the two codes after the reset at 70 C are 398 and 398) | schematic | `signoff sim signoff/elbtherm.toml chain --corner C`, one corner at a time |
| trim_error_typical | 1.5 C at tt | 4.17 C at 35 C, set by the bow of the core; open | schematic | chain bench at tt |
| trim_error | 3.0 C | 4.93 C (sf), 4.73 C (ss), 4.17 C (tt), 2.81 C (ff), 1.99 C (fs), worst at 35 C; open | schematic | chain bench at each corner |
| resolution | 0.5 C per code | 0.49 C per code at sf, 0.36 at tt | schematic | chain bench at each corner |
| output_sigma | 4 mV | 1.19 mV | schematic | spread bench, 40 seeds at tt |
| trim_error_mismatch | 1.5 C, 3 sigma | -3.96 C, set by the bow of the core | schematic | spread bench, 40 seeds at tt |
| window_top, window_bottom | 10 %, 3 sigma | 10.6 % (fs), 10.2 % (sf) | schematic | window bench, 40 seeds at every corner |
| buffer_stability | 60 deg | 70.2 deg (ff, 0 C) | schematic | loop bench, 0 and 70 C |
| startup | 2000 us | 162 us (ss, 0 C) | schematic | startup bench, both supply orders |
| power | 3 uW | analog share 1.81 uW at tt, 25 C; the logic share is not measured yet | schematic | power bench at tt |
| model_agreement, logic rows | | not built yet | | |

The sensor alone falls by 0.59 mV/C at tt and 0.43 mV/C at sf (sensor bench, schematic). The comparator, on the array's top plate at the chain's transient settings, trips at +105, +180 and +255 uV at 1.62, 1.8 and 1.98 V at tt, and between +60 uV (ss and sf, 1.62 V) and +435 uV (ff and fs, 1.98 V) over the corners; at every corner and supply it placed every decision of a 15 uV grid in order, against a quarter code of 53 uV, at 0.16 to 0.21 s of wall time per simulated microsecond with eight runs sharing the machine (comparator bench, schematic, `make test` in the CI run on a clean clone). One corner of the chain takes about 3 minutes on one core, and the whole of `.ci/run` took 6 min 24 s on 8 cores. The noise sampled onto the array by sensor, buffer and top-plate switch is estimated at 63 uV rms at tt by `.noise` (noise bench, schematic). The bare core is shown below over temperature at the five corners (`make plots`, schematic).

![vctat of the sensor](doc/sensor_vctat.png)

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It runs the benches of signoff/elbtherm.toml at the five corners of the locked limits (signoff/elbtherm.limits.toml, a copy of the specification's rows) and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

On a fresh machine with the EDA tools of the build image, both commands install the Python packages and build the netlists and the logic model first.

| Command | What it does |
|---|---|
| `make chain` | runs the whole chain at tt over 0, 20, 35, 50 and 70 C and prints the codes and the trimmed error |
| `make test` | runs pytest, the sensor and noise benches at every corner, the comparator bench at every corner on 1.62, 1.8 and 1.98 V, and `signoff run` on each configuration in signoff/ |

`.ci/run` installs what it uses and calls `make test`. `make sensor-candidates` repeats the bare-core sweep that chose the sensor devices.

## Interface

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | buffer, comparator, switch drivers and logic |
| VSENS | supply | 0.9 V | reference tap that powers the sensor core alone |
| VREFP, VREFN | input | 0.445 V and 0.227 V | top and bottom of the conversion window, taps of at most 10 kOhm |
| IBIAS | input | 100 nA drawn out of the pin | bias of the buffer, from a PMOS diode at about VDD - 0.6 V |
| CLK | input | 120 kHz | bit clock |
| START | input | VDD logic | conversions repeat while START is high |
| RST_N | input | VDD logic | asynchronous reset, released through a two-flop synchroniser |
| CODE[9:0] | output | VDD logic | result, floor(1024 (vbuf - VREFN)/(VREFP - VREFN)), updated with DONE |
| DONE | output | VDD logic | high for one CLK cycle when CODE is new |
| VALID | output | VDD logic | set by the first DONE after reset, cleared by reset |

START passes two flops before the state machine sees it, so the first conversion starts on the third rising CLK edge after START rises (the second, if START rose well ahead of an edge). The reset is asserted at once and released two CLK edges after RST_N rises. RST_N must stay low until 2 ms after VDD, VSENS and IBIAS are all within range, and again after any of them drops out, because the sensor needs that long to settle and a conversion before that would set VALID on a false reading.

## Conversion

A conversion is 12 CLK cycles (100 us). In S1 and S2 every bottom plate is on vbuf and the top plate on VREFN. On the rising edge that ends S2 the DAC's drivers open the top plate, then release the bottom plates, then close the reference switches, each a few ns apart. In B9 to B0 the trial bit goes to VREFP with the bits already decided, cmp_clk is high in the second half of the cycle, and the bit is kept on the next rising edge when the top plate lies below VREFN. On the edge after B0 CODE and DONE update, VALID is set, and the next conversion starts if START is high. In idle and in reset the array tracks vbuf.

## Blocks

| Block | Source | Content |
|---|---|---|
| Sensor | design/elbtherm_sensor.sch | pfet_01v8_lvt 4/20 diode on an nfet_01v8 192/0.25 diode (48 fingers), 4.2 pF MIM filter |
| Buffer | design/elbtherm_buffer.sch | PMOS-input 5T OTA as a follower, self-cascode NMOS mirror, 1:5 tail mirror from IBIAS, 1 pF MIM load |
| DAC | design/elbtherm_dac.sch | 10-bit binary array of 6.1 fF MIM units plus a termination unit, NMOS switches, break-before-make drivers from kit cells |
| Comparator | design/elbtherm_comparator.sch | PMOS-input StrongARM whose reference input holds a sampled copy of the top plate, tail reset while CLK is low, self-timed tail cut and a NAND latch on OUT |
| SAR logic | rtl/sar_ctrl.sv | sequencer, synchronisers, floor code, DONE and VALID; run in ngspice through d_cosim with Verilator (rtl/sar_cosim.v) |
| Top level | design/elbtherm.spice | joins the blocks, kit buffers at the logic interface and estimated wire loads |

The Makefile netlists each schematic with xschem into build/netlist/ and builds the logic model with ngspice's vlnggen into build/cosim/. Window taps and the clock period are in design/params.spice, which every bench includes.

## Measurement

The Python package elbtherm reads ngspice raw files through spicelib, captures codes at each DONE pulse, and computes the endpoint trim and its error. The chain bench calls it as its post (`python3 -m elbtherm.chain`): each run must show the array tracking before its first conversion, the log must show no failed operating point, the run at 70 C gives the first of its two codes after the reset and fails when they differ by more than one, and every other run gives its one conversion from tracking. The comparator bench's post (`python3 -m elbtherm.runtime`) prints its wall time per simulated microsecond. Every bench that converts includes benches/transient.spice, whose tolerances and step are explained in the design notes. Its tests in tests/ use synthetic converter records with known codes, both endpoint orders and unequal errors in both orders, and a missing, a garbled and a cut raw file, which must fail.

## Documents

- doc/sensor.md: choice of the sensor devices from the bare-core sweep
- doc/design_review.rst: findings of the plan's reviews and what covers each
- doc/design-notes.md: design failures met, with cause and fix

The specification cited throughout is the elbtherm specification, and the plan is the elbtherm architecture.
