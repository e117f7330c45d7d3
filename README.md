# elbtherm

elbtherm is a die-temperature monitor IP for the sky130 analog island of a battery-charger power-management chip. It feeds the charger's thermal policy from 0 to 70 C. A two-transistor CTAT core turns temperature into a voltage, a unity buffer copies it onto a 10-bit binary capacitor DAC, and a StrongARM comparator under SAR logic converts it at 10 kS/s. The code falls as temperature rises and is read after a two-point trim at 0 and 70 C.

```
 VSENS ─┬────────────┐             VDD domain
        │ pfet_01v8  │   buffer             DAC, bottom-plate sampling          comparator
        │ nfet_01v8  ├─vctat─►(+) 5T OTA ─vbuf─► 1024 Cu on vbuf|VREFP|VREFN ─top─►(−) StrongARM ─cmp─┐
        │ 1 pF       │        (−)◄──┘  1 pF                          VREFN ────►(+) + SR latch      │
 VSS ───┴────────────┘         IBIAS mirror          ▲ sample, sample_top, dac[9:0]   ▲ cmp_clk     │
                                                     └─────── SAR logic (rtl/sar_ctrl.sv) ◄──────────┘
                                        CLK, START, RST_N ─►           ─► CODE[9:0], DONE, VALID
```

## Results

The sensor and the buffer are drawn, and every row below simulates their extracted netlists with the DAC and comparator as schematics ("extracted" in the table). Every figure comes from the run of `.ci/run` on a clean clone that ended SIGNOFF OPEN for signoff/elbtherm.toml and SIGNOFF PASS for signoff/elbtherm_sensor.toml and signoff/elbtherm_buffer.toml, in 14 min 10 s on 8 cores.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| converts_typical, converts | code falls over 4 steps | falls over all 4 steps at every corner (tt: 590, 542, 506, 470, 421 from 0 to 70 C) | extracted | chain bench at each corner |
| trim_error_typical | 1.5 C at tt | 0.62 C (the 35 C reading at 1.62 V) | extracted | chain bench at tt |
| trim_error | 3.0 C | 1.02 C (fs), 0.99 C (ss), 0.80 C (ff), 0.62 C (tt), 0.12 C (sf) | extracted | chain bench at each corner |
| trim_error_stretch, trim_error_typical_stretch | 2.0 C, 1.0 C at tt | met, 1.02 C and 0.62 C | extracted | chain bench |
| resolution | 0.5 C per code | 0.432 C per code (ss, sf) | extracted | chain bench at each corner |
| output_sigma | 4 mV | 1.07 mV | extracted | spread bench, 40 seeds at tt |
| trim_error_mismatch | 1.5 C, 3 sigma | -0.28 C | extracted | spread bench, 40 seeds at tt |
| window_top, window_bottom | 10 %, 3 sigma | 13.6 % (fs), 13.9 % (sf) | extracted | window bench, 40 seeds at every corner |
| buffer_stability | 60 deg | 73.4 deg | extracted | loop bench, 0 and 70 C |
| startup | 2000 us | 1072 us (ss, 0 C) | extracted | startup bench, both supply orders |
| comparator_decision | 0.25 LSB | 0.12 LSB at every corner and supply | schematic | comparator bench on 1.62, 1.8 and 1.98 V |
| startup of the drawn sensor | 2000 us | 1025 us (ss, 0 C); cell 5653 um2, 675 fF of wiring | extracted | sensor_startup bench, signoff/elbtherm_sensor.toml |
| stability of the drawn buffer | 60 deg | 73.3 deg; cell 2630 um2, 269 fF of wiring | extracted | buffer_loop bench, signoff/elbtherm_buffer.toml |
| power | 3 uW | analog share 1.76 uW at tt, 25 C (buffer with IBIAS 1.35, comparator with its reference copy 0.39, DAC 0.014, interface buffers 0.012, sensor 0.003); the logic share is not measured yet | extracted | power bench at tt |
| model_agreement, logic rows | | not built yet | | |

The bare core falls by 0.287 mV/C at tt and 0.276 mV/C at ss, and bows after its own trim by 0.46 C at tt and 0.83 C at ss (sensor bench, extracted, `make test`). Its lower device stays at 24 /V of gm/ID or more and its upper one at 16.5 /V or more. The buffer's own share of the bow is 0.07 to 0.31 C (window bench, extracted, one seed at each corner). The comparator trips at +135, +210 and +300 uV at 1.62, 1.8 and 1.98 V at tt and between +90 and +495 uV over the corners, and decides every step of a 15 uV grid in order, against a quarter code of 30.5 uV, at 0.22 to 0.28 s of wall time per simulated microsecond. One reading carries an estimated 70.8 uV of noise at tt (0.24 C rms at the corner's slope) and up to 80.3 uV at ff (noise bench, estimates from `.noise`). The bare core is shown below over temperature at the five corners (`make plots`, schematic, which gives the extracted levels within 0.12 mV).

![vctat of the sensor](doc/sensor_vctat.png)

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It runs the benches of signoff/elbtherm.toml at the five corners of the locked limits (signoff/elbtherm.limits.toml, a copy of the specification's rows) and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

On a fresh machine with the EDA tools of the build image, both commands install the Python packages and build the netlists and the logic model first.

| Command | What it does |
|---|---|
| `make chain` | runs the whole chain at tt over 0, 20, 35, 50 and 70 C and prints the codes and the trimmed error |
| `make test` | runs pytest, the sensor and noise benches at every corner, and `signoff run` on each configuration in signoff/ |
| `make layout` | draws the sensor and the buffer with their Magic scripts into build/layout/ |
| `make crossings` | runs the shortest bench of each block at the four crossings outside CI (doc/crossings.md) |

`.ci/run` installs what it uses and calls `make test`. `make sensor-candidates` repeats the bare-core sweep that chose the sensor devices.

## Interface

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | buffer, comparator, switch drivers and logic |
| VSENS | supply | 0.9 V | reference tap that powers the sensor core alone |
| VREFP, VREFN | input | 0.2001 V and 0.0751 V | top and bottom of the conversion window, taps of at most 10 kOhm |
| IBIAS | input | 100 nA drawn out of the pin | bias of the buffer, from a PMOS diode at about VDD - 0.6 V |
| CLK | input | 120 kHz | bit clock |
| START | input | VDD logic | conversions repeat while START is high |
| RST_N | input | VDD logic | asynchronous reset, released through a two-flop synchroniser |
| CODE[9:0] | output | VDD logic | result, floor(1024 (vbuf - VREFN)/(VREFP - VREFN)), updated with DONE |
| DONE | output | VDD logic | high for one CLK cycle when CODE is new |
| VALID | output | VDD logic | set by the first DONE after reset, cleared by reset |

START passes two flops before the state machine sees it, so S1 of the first conversion begins on the third rising CLK edge after START rises, and DONE follows on the fifteenth. The reset is asserted at once and released two CLK edges after RST_N rises. RST_N must stay low until 2 ms after VDD, VSENS and IBIAS are all within range, and again after any of them drops out, because the sensor needs that long to settle and a conversion before that would set VALID on a false reading.

## Conversion

A conversion is 12 CLK cycles (100 us). In S1 and S2 every bottom plate is on vbuf and the top plate on VREFN. On the rising edge that ends S2 the DAC's drivers open the top plate, then release the bottom plates, then close the reference switches, each a few ns apart. In B9 to B0 the trial bit goes to VREFP with the bits already decided, cmp_clk is high in the second half of the cycle, and the bit is kept on the next rising edge when the top plate lies below VREFN. On the edge after B0 CODE and DONE update, VALID is set, and the next conversion starts if START is high. In idle and in reset the array tracks vbuf.

## Blocks

| Block | Source | Content |
|---|---|---|
| Sensor | design/elbtherm_sensor.sch, layout/elbtherm_sensor.tcl | pfet_01v8 diode (16 fingers of 4/16) on an nfet_01v8 diode (32 fingers of 48/0.5), both in weak inversion, 1 pF MIM filter; drawn |
| Buffer | design/elbtherm_buffer.sch, layout/elbtherm_buffer.tcl | five-transistor follower: pfet_01v8 input pair in its own well (common centroid), nfet_01v8 mirror, 1:5 tail mirror from IBIAS, 1 pF MIM load; drawn |
| DAC | design/elbtherm_dac.sch | 10-bit binary array of 6.1 fF MIM units plus a termination unit, NMOS switches, break-before-make drivers from kit cells |
| Comparator | design/elbtherm_comparator.sch | PMOS-input StrongARM whose reference input holds a sampled copy of the top plate, tail reset while CLK is low, self-timed tail cut and a NAND latch on OUT |
| SAR logic | rtl/sar_ctrl.sv | sequencer, synchronisers, floor code, DONE and VALID; run in ngspice through d_cosim with Verilator (rtl/sar_cosim.v) |
| Top level | design/elbtherm.spice | joins the blocks, kit buffers at the logic interface and estimated wire loads to the blocks not drawn yet; its body, elbtherm_core, has one supply pin for each block so that the power bench can split the power |

The Makefile netlists each schematic with xschem into build/netlist/, draws the sensor and buffer with Magic into build/layout/ (`make layout`) and builds the logic model with ngspice's vlnggen into build/cosim/. Each drawn cell is one Magic script that places the kit's device cells by loops, with a dummy finger at both ends of every matched row. The sensor, the buffer and the whole monitor each have a configuration in signoff/: the two drawn cells pass DRC in KLayout and Magic, LVS and their own row there, and the models configuration simulates their extracted netlists in every bench.

![sensor layout](doc/sensor_layout.png)

![buffer layout](doc/buffer_layout.png) Window taps and the clock period are in design/params.spice, which every bench includes.

## Measurement

The Python package elbtherm reads ngspice raw files through spicelib, captures codes at each DONE pulse, and computes the endpoint trim and its error. The chain bench calls it as its post (`python3 -m elbtherm.chain`): each run must show the array tracking before its first conversion, the log must show no failed operating point, the run at 70 C gives the first of its two codes after the reset and fails when they differ by more than one, and every other run gives its one conversion from tracking. The comparator bench's post (`python3 -m elbtherm.runtime`) prints its wall time per simulated microsecond. Every bench that converts includes benches/transient.spice, whose tolerances and step are explained in the design notes. Its tests in tests/ use synthetic converter records with known codes, both endpoint orders and unequal errors in both orders, and a missing, a garbled and a cut raw file, which must fail.

## Documents

- doc/sensor.md: choice of the sensor devices from the bare-core sweep
- doc/crossings.md: the shortest bench of each block at the crossings of the corners' ranges
- doc/design_review.rst: findings of the plan's reviews and what covers each
- doc/design-notes.md: design failures met, with cause and fix

The specification cited throughout is the elbtherm specification, and the plan is the elbtherm architecture.
