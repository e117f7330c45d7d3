# elbtherm

elbtherm is a die-temperature monitor IP for the sky130 analog island of a battery-charger power-management chip. It feeds the charger's thermal policy from 0 to 70 C. A two-transistor CTAT core turns temperature into a voltage, a unity buffer copies it onto a 10-bit binary capacitor DAC, and a StrongARM comparator under SAR logic converts it at 10 kS/s. The code falls as temperature rises and is read after a two-point trim at 0 and 70 C. A thermal alert with a trip code and a hysteresis, and an averaging mode that gives the mean of 16 conversions to a quarter code, are part of the SAR logic.

```
 VSENS ─┬────────────┐             VDD domain
        │ pfet_01v8  │   buffer             DAC, bottom-plate sampling          comparator
        │ nfet_01v8  ├─vctat─►(+) 5T OTA ─vbuf─► 1024 Cu on vbuf|VREFP|VREFN ─top─►(−) StrongARM ─cmp─┐
        │ 1 pF       │        (−)◄──┘  1 pF                          VREFN ────►(+) + SR latch      │
 VSS ───┴────────────┘         IBIAS mirror          ▲ sample, sample_top, dac[9:0]   ▲ cmp_clk     │
                                                     └─────── SAR logic (rtl/sar_ctrl.sv) ◄──────────┘
                              CLK, START, RST_N, TRIP[9:0], ─►           ─► CODE[9:0], CODE_FINE[1:0],
                              HYST[3:0], AVERAGE                             DONE, VALID, ALERT
```

## Results

All four analog blocks are drawn, and every row below simulates their extracted netlists together ("extracted" in the table): the sensor, the buffer, the DAC and the comparator, with the kit's standard cells at the logic interface and the SAR logic through d_cosim. Every figure comes from the run of `.ci/run` on a clean clone of commit 283328b that ended SIGNOFF PASS for all five configurations in signoff/ (elbtherm, elbtherm_sensor, elbtherm_buffer, elbtherm_dac and elbtherm_comparator), in 24 min 52 s on 8 cores. The datasheet (doc/datasheet.md) gives the figures at each corner.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| converts_typical, converts | code falls over 4 steps | falls over all 4 steps at every corner (tt: 595, 549, 513, 477, 429 from 0 to 70 C) | extracted | chain bench at each corner |
| trim_error_typical | 1.5 C at tt | 0.84 C (the 35 C reading at 1.62 V) | extracted | chain bench at tt |
| trim_error | 3.0 C | 1.25 C (fs, the 35 C reading at 1.98 V), 0.84 C (tt), 0.65 C (ss), 0.61 C (ff), 0.44 C (sf) | extracted | chain bench at each corner |
| trim_error_stretch, trim_error_typical_stretch | 2.0 C, 1.0 C at tt | met, 1.25 C and 0.84 C | extracted | chain bench |
| resolution | 0.5 C per code | 0.438 C per code (sf) | extracted | chain bench at each corner |
| output_sigma | 4 mV | 1.07 mV | extracted | spread bench, 40 seeds at tt |
| trim_error_mismatch | 1.5 C, 3 sigma | -0.29 C | extracted | spread bench, 40 seeds at tt |
| window_top, window_bottom | 10 %, 3 sigma | 13.6 % (fs), 13.9 % (sf) | extracted | window bench, 40 seeds at every corner |
| buffer_stability | 60 deg | 73.4 deg | extracted | loop bench, 0 and 70 C |
| startup | 2000 us | 1072 us (ss, 0 C) | extracted | startup bench, both supply orders |
| comparator_decision (own row) | 0.25 LSB | 0.12 LSB at every corner and supply | extracted | comparator bench on 1.62, 1.8 and 1.98 V |
| supply_step (own row) | 1 code | 1 code (tt, ss, sf, fs), 0 (ff) | extracted | supply_step bench at each corner, VSENS driven directly |
| alert_rises (own row) | ALERT rises | rises with the second reading after the reset at 70 C at every corner, and stays low in every other run | extracted | chain bench at each corner, TRIP 800, HYST 4 |
| power | 3 uW | 2.66 uW at tt, 25 C: analog 1.88 (buffer with IBIAS 1.35, comparator with its reference copy 0.48, DAC 0.028, interface buffers 0.017, sensor 0.003), routed logic 0.78 | extracted, routed logic | power bench at tt |
| model_agreement | 0.5 C at tt | 0 C (equal codes at 0, 20, 50 and 70 C) | model against extracted | model bench at tt |
| model_codes, model_fit (own rows) | 1 code, 61 uV | 0 codes, 4.0 uV | model against extracted | model bench at tt |
| logic_bench, logic_codes | 0 failures, 1024 codes | 0, 1024, with the alert at every HYST and the averaging mode | model and RTL | logic bench (Icarus) |
| logic_reset | 0 unknowns | 0 | RTL | logic bench (Icarus) |
| logic_setup_slack, logic_hold_slack | 0 ns | 1156.7 ns (ss), 0.19 ns (ff) | routed logic | flow bench, ss 1.60 V -40 C and ff 1.95 V -40 C, 5 % derate |
| logic_route | 0 | 0 | routed logic | flow bench |
| startup of the drawn sensor | 2000 us | 1025 us (ss, 0 C); cell 5653 um2 | extracted | sensor_startup bench, signoff/elbtherm_sensor.toml |
| stability of the drawn buffer | 60 deg | 73.3 deg; cell 2630 um2 | extracted | buffer_loop bench, signoff/elbtherm_buffer.toml |
| dnl of the drawn DAC (own row) | 0.5 LSB, every seed | 0.39 LSB; cell 22137 um2 | extracted | dac_bits bench, 40 seeds at tt, signoff/elbtherm_dac.toml |
| band of the drawn comparator (own row) | 0.25 LSB | 0.12 LSB at every corner and supply; cell 21204 um2 | extracted | comparator_band bench, signoff/elbtherm_comparator.toml |

The supply_step row converts at the corner's own temperature and supply, then with VDD stepped by 0.1 V inwards inside B7 and back inside B3 (1.62 to 1.72 V, 1.98 to 1.88 V, 1.8 V both ways), then twice with a 1 MHz sine of 20 mV amplitude on VDD, with VSENS driven directly, and takes the largest difference from the steady code. The stepped conversions moved by at most one code and the rippled ones by 0 or -1.

Seven planted faults are caught in the same run: the comparator's latch reset on the wrong clock phase in schematic and layout alike (comparator_band, 8192 LSB), the sensor's lower device with half its fingers in schematic and layout alike (window_top, 3.4 % at fs), three faults of the SAR logic, a bit kept on the wrong comparator sense, one sampling cycle in place of two and the alert released at TRIP - HYST in place of TRIP + HYST (logic_bench, 2222, 9408 and 191 failures), one input unit of the buffer's pair left off its line in the layout (LVS of the buffer), and one unit of bit 8 wired to bit 7's line in the array script (LVS of the DAC).

The bare core falls by 0.287 mV/C at tt and 0.276 mV/C at ss, and bows after its own trim by 0.46 C at tt and 0.83 C at ss (sensor bench, extracted, `make test`). Its lower device stays at 24 /V of gm/ID or more and its upper one at 16.5 /V or more. The reading moves by 1.40 (ff) to 1.56 C (ss) for each millivolt of VSENS, and by 0.73 (fs) to 1.00 C (sf) when the whole ladder drifts by 0.1 % (sensor bench). One reading carries an estimated 68.7 uV of noise at tt (0.23 C rms at the corner's slope) and up to 75.8 uV at ff (noise bench, estimates from `.noise`). With that noise the single-reading budget at tt is 1.84 C against the typical 1.5 C, and the averaging mode's 1.13 C (`make budget` at commit 283328b), so the typical limit with noise counted holds in averaging mode. With noise on, the model's ALERT changed twice over a slow ramp and once in a long run at the trip in both modes, with HYST at 4 codes (`make model-records` at commit 283328b). The error budget of both modes at every corner, the model's long records and the plots are in the datasheet.

### Run time

The test command builds everything (2.4 min, of which the logic's flow takes 2 min), runs pytest and the sensor and noise benches at the five corners side by side (0.9 min), then the five configurations side by side (21.6 min), 24 min 52 s in all. The table gives each bench's longest single run and the span from its first run's start to its last run's end in that CI run, while the other benches shared the 8 cores.

| Configuration | Bench | Runs | Longest run | Span |
|---|---|---|---|---|
| elbtherm | chain | 5 | 12.2 min (ss) | 12.2 min |
| elbtherm | supply_step | 5 | 7.5 min (tt) | 11.1 min |
| elbtherm | comparator | 15 | 2.8 min | 6.8 min |
| elbtherm | model | 1 | 6.0 min | 6.0 min |
| elbtherm | power | 1 | 3.2 min | 3.2 min |
| elbtherm | window | 200 | 0.1 min | 3.1 min |
| elbtherm | startup | 10 | 0.3 min | 1.0 min |
| elbtherm | spread | 40 | 0.1 min | 0.8 min |
| elbtherm | loop | 10 | 0.1 min | 0.2 min |
| elbtherm | logic, flow | 1 each | under 0.1 min | |
| elbtherm | four faults | | | 2.5 min |
| elbtherm_comparator | comparator_band | 15 | 1.2 min | 1.8 min, and its fault after it |
| elbtherm_dac | dac_bits | 40 | 0.2 min | 0.4 min |
| elbtherm_sensor | sensor_startup | 10 | 0.1 min | 0.1 min |
| elbtherm_buffer | buffer_loop | 10 | 0.1 min | 0.1 min |

The monitor's configuration took 19.1 min for its rows and 2.5 min for its faults. Its own rows (supply_step, comparator_decision, the model's and alert_rises) start after the locked rows, in the order of signoff/elbtherm.toml, so the supply-step bench, the longest of them, is listed first. DRC, LVS and extraction of each drawn cell take under 30 s. A run on commit a4a29a5, with the same circuits and benches but the figure benches one corner after another and the supply-step row last, gave the same figure for every row in 28 min 30 s while one more simulation ran beside it. A run on commit af3e93e, which adds documentation, the chain's plot and its make target, gave the same figure for every row in 21 min 37 s. A run on commit d521259, which adds documentation and the lock's new limits files, gave the same figure for every row in 32.6 min, and a run on commit d6e8f3f, which changes only the README and the pending list, failed because its supply-step bench read 3 codes at tt where that run read 1, through the co-simulation harness (design notes). A run on commit 529c807, which links the logic with the project's own d_cosim shim, gave the figures of the d521259 run for every row but the power, 2.65781 uW against 2.65851 uW, in 27.0 min, and a run on commit 1014303 (README and pending list only) gave exactly the figures of the 529c807 run in 32.4 min. Two of these runs exceeded the 30 minutes that CI aims at, and the bench times in the table above are still those of the run on 283328b.

![vctat of the sensor](doc/sensor_vctat.png)

Every row is met. signoff/pending, which CI prints, lists the parts not built yet and one figure not met, none of which any check runs: the analog core drawn as one cell, the whole monitor as one macro (their locked limits files, signoff/elbtherm_analog.limits.toml and signoff/elbtherm_macro.limits.toml, hold corners only and no configuration includes them yet), and the reading's rejection of a VDD ripple from 50 kHz to 5 MHz. The figure is CI's processor time, the user and system time of `.ci/run` on a clean clone (`/usr/bin/time -v`, 8 cores), against the plan's 180 min: 204 min on commit d521259 (32.6 min of wall time), 187 min on d6e8f3f (29.4 min), 165 min on 529c807 (27.0 min) and 204 min on 1014303 (32.4 min), with the same benches.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It runs the benches of signoff/elbtherm.toml at the five corners of the locked limits (signoff/elbtherm.limits.toml, a copy of the specification's rows) and holds each figure to its limit. Each drawn cell has a configuration of its own (signoff/elbtherm_sensor.toml, elbtherm_buffer.toml, elbtherm_dac.toml and elbtherm_comparator.toml), which checks its DRC and LVS and holds one row on that block alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `make model-records` | runs the noise bench at tt, fits the model at tt, and records in build/model/ its fine temperature sweep, every code's transition, and with noise on the alert over a slow ramp and at a constant temperature and the trimmed error in both modes |
| `make average-reading` | runs one reading of 16 conversions in averaging mode on the transistors at tt and 35 C (benches/averaging.toml, about 15 minutes on one core) |

`make chain-plot` draws doc/chain_trim_error.png and prints its table from the chain codes of the last `make test`. `.ci/run` installs what it uses and calls `make test`. `make sensor-candidates` repeats the bare-core sweep that chose the sensor devices.

## Interface

The pins, the conversion sequence, the start-up and reset rules and the trim procedure are in the datasheet, doc/datasheet.md.

## Blocks

| Block | Source | Content |
|---|---|---|
| Sensor | design/elbtherm_sensor.sch, layout/elbtherm_sensor.tcl | pfet_01v8 diode (16 fingers of 4/16) on an nfet_01v8 diode (32 fingers of 48/0.5), both in weak inversion, 1 pF MIM filter; drawn |
| Buffer | design/elbtherm_buffer.sch, layout/elbtherm_buffer.tcl | five-transistor follower: pfet_01v8 input pair in its own well (common centroid), nfet_01v8 mirror, 1:5 tail mirror from IBIAS, 1 pF MIM load; drawn |
| DAC | design/elbtherm_dac.sch, layout/elbtherm_dac.tcl, layout/elbtherm_cap_unit.tcl | 10-bit binary array of 1.6 um MIM units (6.1 fF) plus a termination unit, each unit a device of its own, bits spread about the array's centre inside a ring of dummies, top plate on a metal4 mesh clear of the bit lines, NMOS switches, break-before-make drivers from kit cells, sampling driver on a filtered supply; drawn |
| Comparator | design/elbtherm_comparator.sch, layout/elbtherm_comparator.tcl | PMOS-input StrongARM (common-centroid pair in a filtered well of its own) whose reference input holds a copy of the top plate, drawn from the array's unit and held from the end of sampling through B0, tail reset while CLK is low, self-timed tail cut and a NAND latch on OUT; drawn |
| SAR logic | rtl/sar_ctrl.sv, flow/ | sequencer, synchronisers, floor code, DONE and VALID, the mean of 16 conversions with CODE_FINE, and the thermal alert; run in ngspice through d_cosim with Verilator (rtl/sar_cosim.v), and placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (flow/config.mk) |
| Model | model/elbtherm.sv | real-number model of the core, buffer, window and converter around the same SAR logic, with a per-conversion noise term whose amplitude is zero unless given, and its drivers model/elbtherm_model_tb.sv and model/elbtherm_records_tb.sv |
| Top level | design/elbtherm.spice | joins the blocks, kit buffers at the logic interface and estimated wire loads of the routes between blocks; its body, elbtherm_core, has one supply pin for each block so that the power bench can split the power. Every deck that converts ties TRIP, HYST and AVERAGE through kit tie cells (benches/alert_ties.spice) |

The Makefile netlists each schematic with xschem into build/netlist/, draws the four analog cells with Magic into build/layout/ (`make layout`) and builds the logic model with Verilator and the project's d_cosim shim (rtl/cosim_shim.cpp) into build/cosim/. Each drawn cell is one Magic script that places the kit's device cells and standard cells by loops, with a dummy finger at both ends of every matched row and a ring of dummy units around each capacitor array. The array and the comparator's reference copy place the same MIM unit cell (layout/elbtherm_cap_unit.tcl). Each drawn cell and the whole monitor have a configuration in signoff/: the drawn cells pass DRC in KLayout and Magic, LVS and their own row there, and the models configuration simulates their extracted netlists in every bench.

![sensor layout](doc/sensor_layout.png)

![buffer layout](doc/buffer_layout.png)

![DAC layout](doc/dac_layout.png)

![comparator layout](doc/comparator_layout.png)

Window taps and the clock period are in design/params.spice, which every bench includes.

## Measurement

The Python package elbtherm reads ngspice raw files through spicelib, captures codes at each DONE pulse, and computes the endpoint trim and its error. The chain bench calls it as its post (`python3 -m elbtherm.chain`): each run must show the array tracking before its first conversion, the log must show no failed operating point, the run at 70 C gives the first of its two codes after the reset and fails when they differ by more than one, and every other run gives its one conversion from tracking. In every run ALERT must follow its rule on the codes captured, with TRIP and HYST read from the run's own pins. TRIP is tied at 800, above every corner's 70 C code, so ALERT must rise with the second reading after the reset at 70 C (row alert_rises) and stay low in every other run. The averaging deck's post (`python3 -m elbtherm.average`) reads the 16 conversions of one mean from the DAC's lines and the comparator's decision in B0 and checks CODE and CODE_FINE against their sum. The supply-step bench's post (`python3 -m elbtherm.supply_step`) reads the steady, stepped and rippled conversions in their order and fails on any other sequence. The comparator and band benches' post (`python3 -m elbtherm.runtime`) prints their wall time per simulated microsecond. The dac_bits deck reads each bit's capacitance at the top plate by `.ac` and computes the DNL at the major transitions itself. The command benches are elbtherm.model (block runs, the fit, the model in Icarus and the chain at 0, 20, 50 and 70 C), elbtherm.logic (the self-checking testbench benches/sar_logic_tb.sv, which covers conversions, the averaging mode and the alert against a reference sequence of its own, and the reset test benches/sar_reset_tb.sv in Icarus) and elbtherm.flow (slack at both Liberty views and the router's violations on the routed database), and the power deck's post is elbtherm.power (OpenSTA on the routed netlist). elbtherm.budget prints the error budget. Every bench that converts includes benches/transient.spice, whose tolerances and step are explained in the design notes. Its tests in tests/ use synthetic converter records with known codes, both endpoint orders and unequal errors in both orders, and a missing, a garbled and a cut raw file, which must fail. The harness test tests/cases/sar_cosim_rerun.sp runs the logic through d_cosim over three transients in one ngspice process, the first ending with sample and sample_top high and the second with the outputs opposite to their reset values, and checks every output of each run during its reset.

## Documents

- doc/datasheet.md: the reference manual of the IP, with results at every corner, the error budget, power and the model
- doc/sensor.md: choice of the sensor devices from the bare-core sweep
- doc/crossings.md: the shortest bench of each block at the crossings of the corners' ranges
- doc/design_review.rst: findings of the plan's reviews and what covers each
- doc/design-notes.md: design failures met, with cause and fix

The specification cited throughout is the elbtherm specification, and the plan is the elbtherm architecture.
