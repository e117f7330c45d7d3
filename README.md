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

The sensor and the buffer are drawn, and every row below simulates their extracted netlists with the DAC and comparator as schematics ("extracted" in the table). Every figure comes from the run of `.ci/run` on a clean clone of commit 23591eb that ended SIGNOFF PASS for signoff/elbtherm.toml, signoff/elbtherm_sensor.toml and signoff/elbtherm_buffer.toml, in 26 min 45 s on 8 cores. The datasheet (doc/datasheet.md) gives the figures at each corner.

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
| power | 3 uW | 2.19 uW at tt, 25 C: analog 1.76 (buffer with IBIAS 1.35, comparator with its reference copy 0.39, DAC 0.014, interface buffers 0.012, sensor 0.003), routed logic 0.43 | extracted, routed logic | power bench at tt |
| model_agreement | 0.5 C at tt | 0 C | model against extracted | model bench at tt |
| model_codes, model_fit (own rows) | 1 code, 61 uV | 0 codes, 34 uV | model against extracted | model bench at tt |
| logic_bench, logic_codes | 0 failures, 1024 codes | 0, 1024 | model and RTL | logic bench (Icarus) |
| logic_reset | 0 unknowns | 0 | RTL | logic bench (Icarus) |
| logic_setup_slack, logic_hold_slack | 0 ns | 1165.5 ns (ss), 0.17 ns (ff) | routed logic | flow bench, ss 1.60 V -40 C and ff 1.95 V -40 C, 5 % derate |
| logic_route | 0 | 0 | routed logic | flow bench |
| startup of the drawn sensor | 2000 us | 1025 us (ss, 0 C); cell 5653 um2 | extracted | sensor_startup bench, signoff/elbtherm_sensor.toml |
| stability of the drawn buffer | 60 deg | 73.3 deg; cell 2630 um2 | extracted | buffer_loop bench, signoff/elbtherm_buffer.toml |

Four planted faults are caught in the same run: the comparator's latch reset on the wrong clock phase (comparator_decision), the sensor's lower device with half its fingers in schematic and layout alike (window_top, 3.4 % at fs), and two faults of the SAR logic, a bit kept on the wrong comparator sense and one sampling cycle in place of two (logic_bench). A fifth, one input unit of the buffer's pair left off its line in the layout, is caught by LVS in signoff/elbtherm_buffer.toml.

The bare core falls by 0.287 mV/C at tt and 0.276 mV/C at ss, and bows after its own trim by 0.46 C at tt and 0.83 C at ss (sensor bench, extracted, `make test`). Its lower device stays at 24 /V of gm/ID or more and its upper one at 16.5 /V or more. One reading carries an estimated 70.8 uV of noise at tt (0.24 C rms at the corner's slope) and up to 80.3 uV at ff (noise bench, estimates from `.noise`). The error budget at every corner, the model's long records and the plots are in the datasheet.

![vctat of the sensor](doc/sensor_vctat.png)

signoff/pending, which CI prints, holds the one part of the specification that is not built yet, the thermal alert.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It runs the benches of signoff/elbtherm.toml at the five corners of the locked limits (signoff/elbtherm.limits.toml, a copy of the specification's rows) and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

On a fresh machine with the EDA tools of the build image, both commands install the Python packages and build the netlists and the logic model first.

| Command | What it does |
|---|---|
| `make chain` | runs the whole chain at tt over 0, 20, 35, 50 and 70 C and prints the codes and the trimmed error |
| `make test` | runs pytest, the sensor and noise benches at every corner, and `signoff run` on each configuration in signoff/ |
| `make layout` | draws the sensor, the buffer, the DAC and the comparator with their Magic scripts into build/layout/ |
| `make crossings` | runs the shortest bench of each block at the four crossings outside CI (doc/crossings.md) |
| `make flow` | takes the SAR logic through the PDK's stock OpenROAD flow into build/flow/ (part of the build) |
| `make budget` | runs the figure benches at every corner and the mismatch run at tt, and prints the error budget |
| `make model-records` | fits the model at tt and records its fine temperature sweep and every code's transition in build/model/ |

`.ci/run` installs what it uses and calls `make test`. `make sensor-candidates` repeats the bare-core sweep that chose the sensor devices.

## Interface

The pins, the conversion sequence, the start-up and reset rules and the trim procedure are in the datasheet, doc/datasheet.md.

## Blocks

| Block | Source | Content |
|---|---|---|
| Sensor | design/elbtherm_sensor.sch, layout/elbtherm_sensor.tcl | pfet_01v8 diode (16 fingers of 4/16) on an nfet_01v8 diode (32 fingers of 48/0.5), both in weak inversion, 1 pF MIM filter; drawn |
| Buffer | design/elbtherm_buffer.sch, layout/elbtherm_buffer.tcl | five-transistor follower: pfet_01v8 input pair in its own well (common centroid), nfet_01v8 mirror, 1:5 tail mirror from IBIAS, 1 pF MIM load; drawn |
| DAC | design/elbtherm_dac.sch, layout/elbtherm_dac.tcl, layout/elbtherm_cap_unit.tcl | 10-bit binary array of 1.6 um MIM units (6.1 fF) plus a termination unit, each unit a device of its own, bits spread about the array's centre inside a ring of dummies, top plate on a metal4 mesh clear of the bit lines, NMOS switches, break-before-make drivers from kit cells, sampling driver on a filtered supply; drawn |
| Comparator | design/elbtherm_comparator.sch, layout/elbtherm_comparator.tcl | PMOS-input StrongARM (common-centroid pair in a filtered well of its own) whose reference input holds a copy of the top plate, drawn from the array's unit and held from the end of sampling through B0, tail reset while CLK is low, self-timed tail cut and a NAND latch on OUT; drawn |
| SAR logic | rtl/sar_ctrl.sv, flow/ | sequencer, synchronisers, floor code, DONE and VALID; run in ngspice through d_cosim with Verilator (rtl/sar_cosim.v), and placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (flow/config.mk) |
| Model | model/elbtherm.sv | real-number model of the core, buffer, window and converter around the same SAR logic, with its driver model/elbtherm_model_tb.sv |
| Top level | design/elbtherm.spice | joins the blocks, kit buffers at the logic interface and estimated wire loads of the routes between blocks; its body, elbtherm_core, has one supply pin for each block so that the power bench can split the power |

The Makefile netlists each schematic with xschem into build/netlist/, draws the four analog cells with Magic into build/layout/ (`make layout`) and builds the logic model with ngspice's vlnggen into build/cosim/. Each drawn cell is one Magic script that places the kit's device cells and standard cells by loops, with a dummy finger at both ends of every matched row and a ring of dummy units around each capacitor array. The array and the comparator's reference copy place the same MIM unit cell (layout/elbtherm_cap_unit.tcl). Each drawn cell and the whole monitor have a configuration in signoff/: the drawn cells pass DRC in KLayout and Magic, LVS and their own row there, and the models configuration simulates their extracted netlists in every bench.

![sensor layout](doc/sensor_layout.png)

![buffer layout](doc/buffer_layout.png)

![DAC layout](doc/dac_layout.png)

![comparator layout](doc/comparator_layout.png)

Window taps and the clock period are in design/params.spice, which every bench includes.

## Measurement

The Python package elbtherm reads ngspice raw files through spicelib, captures codes at each DONE pulse, and computes the endpoint trim and its error. The chain bench calls it as its post (`python3 -m elbtherm.chain`): each run must show the array tracking before its first conversion, the log must show no failed operating point, the run at 70 C gives the first of its two codes after the reset and fails when they differ by more than one, and every other run gives its one conversion from tracking. The comparator bench's post (`python3 -m elbtherm.runtime`) prints its wall time per simulated microsecond. The command benches are elbtherm.model (block runs, the fit, the model in Icarus and the chain at 0, 20, 50 and 70 C), elbtherm.logic (the self-checking testbench benches/sar_logic_tb.sv and the reset test benches/sar_reset_tb.sv in Icarus) and elbtherm.flow (slack at both Liberty views and the router's violations on the routed database), and the power deck's post is elbtherm.power (OpenSTA on the routed netlist). elbtherm.budget prints the error budget. Every bench that converts includes benches/transient.spice, whose tolerances and step are explained in the design notes. Its tests in tests/ use synthetic converter records with known codes, both endpoint orders and unequal errors in both orders, and a missing, a garbled and a cut raw file, which must fail.

## Documents

- doc/datasheet.md: the reference manual of the IP, with results at every corner, the error budget, power and the model
- doc/sensor.md: choice of the sensor devices from the bare-core sweep
- doc/crossings.md: the shortest bench of each block at the crossings of the corners' ranges
- doc/design_review.rst: findings of the plan's reviews and what covers each
- doc/design-notes.md: design failures met, with cause and fix

The specification cited throughout is the elbtherm specification, and the plan is the elbtherm architecture.
