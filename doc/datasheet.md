# elbtherm die-temperature monitor

elbtherm is a die-temperature monitor IP for the sky130 analog island of a battery-charger power-management chip. It reads the die temperature from 0 to 70 C for the charger's thermal policy and throttle telemetry, with an error of at most 3 C at every corner after a two-point trim at 0 and 70 C. A two-transistor CTAT core turns temperature into a voltage, a unity buffer copies it onto a 10-bit binary capacitor DAC, and a StrongARM comparator under SAR logic converts it at 10 kS/s. The code falls as temperature rises. A thermal alert with a programmable trip code and hysteresis tells the charger's policy that the die is hot, and an averaging mode gives each reading as the mean of 16 conversions to a quarter code.

## Block diagram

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

The sensor is a diode-connected pfet_01v8 (16 fingers of 4/16 um, body on VSENS) on a diode-connected nfet_01v8 (32 fingers of 48/0.5 um), both in weak inversion at every corner and temperature, with a 1 pF MIM filter on their midpoint vctat. The buffer is a five-transistor follower with a pfet_01v8 input pair in its own well, an nfet_01v8 mirror and a tail mirrored 1:5 from IBIAS. The DAC is a binary array of 1023 MIM units of 6.1 fF in ten bits plus a termination unit, sampled on its bottom plates with the top plate on VREFN. The comparator's reference input holds VREFN sampled onto a copy of the array, drawn from the same unit, which is sampled with the top plate and held from the end of sampling through B0, so the kick-back of each decision and a change of VDD during the bit cycles are common-mode. The comparator's input pair sits in a well of its own fed from VDD through a low-pass, and so does the driver of the sampling switches, so a ripple on VDD does not reach the inputs.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | buffer, comparator, switch drivers and logic |
| VSENS | supply | 0.9 V at every corner, from a low-impedance source | reference tap that powers the sensor core alone |
| VREFP | input | 0.2001 V, source impedance at most 10 kOhm | top of the conversion window |
| VREFN | input | 0.0751 V, source impedance at most 10 kOhm | bottom of the conversion window and top-plate reference |
| IBIAS | input | 100 nA drawn out of the pin | bias of the buffer, from a PMOS diode at about VDD - 0.6 V |
| CLK | input | 120 kHz, VDD logic levels | bit clock |
| START | input | VDD logic | a rising edge begins a reading, and readings repeat while START is high |
| RST_N | input | VDD logic, active low | asynchronous reset, released through a two-flop synchroniser |
| TRIP[9:0] | input | VDD logic | alert threshold as a code. A reading at or below TRIP is hot. |
| HYST[3:0] | input | VDD logic | hysteresis of the alert in codes, 0 to 15 (0 to about 6.5 C) |
| AVERAGE | input | VDD logic | high: each reading is the mean of 16 conversions |
| CODE[9:0] | output | VDD logic, 10 fF load | reading, updated with DONE |
| CODE_FINE[1:0] | output | VDD logic, 10 fF load | quarter codes of the mean in averaging mode, zero otherwise |
| DONE | output | VDD logic | high for one CLK cycle when CODE is new |
| VALID | output | VDD logic | set by the first DONE after reset, cleared by reset |
| ALERT | output | VDD logic, 10 fF load | die hot, with the rules under Thermal alert |

## Conversion

A conversion takes 12 CLK cycles (100 us at 120 kHz), so back-to-back conversions give 10 kS/s.

| Cycle | Action |
|---|---|
| S1, S2 | sample and sample_top are high. Every bottom plate is on vbuf and the top plate is on VREFN. Both fall on the rising edge that ends S2, where the DAC's drivers open the top plate first, then release the bottom plates, then close the reference switches. |
| B9 to B0 | on the rising edge the trial bit goes to VREFP with the bits already decided, cmp_clk is high in the second half of the cycle, and on the next rising edge the bit is kept when the top plate lies below VREFN, that is when vbuf lies above the trial level. |
| end | on the rising edge after B0, CODE and DONE update and VALID is set (in averaging mode after the 16th conversion of a reading only), and S1 of the next conversion begins if START is high or a reading is under way. |

The code is floor(1024 (vbuf - VREFN)/(VREFP - VREFN)), limited to 0 to 1023. START passes two flops, so S1 of the first conversion begins on the third rising CLK edge after START rises, wherever in the cycle START rose, and DONE rises on the fifteenth. After reset the same holds from the rise of RST_N. In idle and in reset the array tracks vbuf, so the first conversion after a reset, even one that cut a conversion short, is as good as the next.

## Readings and averaging

A reading is one conversion while AVERAGE is low. While AVERAGE is high it is the mean of 16 back-to-back conversions, and DONE rises once per reading, 192 CLK cycles apart with START held (1.6 ms, 625 readings a second). CODE and CODE_FINE then carry the sum of the 16 codes divided by four and truncated, so the mean is CODE + CODE_FINE/4. The mean has a quarter of the noise of one conversion, and its quarter code is dithered by that noise.

| Event | AVERAGE low | AVERAGE high |
|---|---|---|
| first DONE after START rises, or after RST_N rises with START high | 15th rising CLK edge | 195th rising CLK edge |
| DONE to DONE with START held | 12 cycles (100 us) | 192 cycles (1.6 ms) |
| CODE_FINE | 0 | sum of the 16 codes, bits 3 and 2 |

A rising edge of START begins a fresh reading, from idle or from any cycle of a reading under way. A conversion or a mean under way is dropped, and its conversions are never mixed into the next reading. A reading that ends on that very edge is still delivered with DONE. Once a reading has begun it runs all its conversions even if START falls, so a START pulse of one CLK cycle gives one whole reading in either mode. The logic takes AVERAGE on the rising CLK edge that begins a reading (S1 of its first conversion), which with START held is the edge that ends the previous reading. A change of AVERAGE during a reading therefore takes effect from the next one, and that reading starts with an empty sum.

## Thermal alert

ALERT compares each reading's CODE with TRIP and with TRIP + HYST. TRIP + HYST is formed with one more bit, so it never wraps.

| Condition at the end of a reading | Effect |
|---|---|
| CODE at or below TRIP (hot), and the reading before it hot as well | ALERT is set |
| CODE above TRIP + HYST (cool), and the reading before it cool as well | ALERT is cleared |
| CODE between TRIP + 1 and TRIP + HYST | ALERT holds, and both runs of two start again |

ALERT changes only on the rising CLK edge on which DONE rises, so it can be read with CODE. It is low in reset and cannot rise before the second reading after reset, so it is never high while VALID is low. A single reading spoiled by a supply step or a noise peak cannot move it. Reset and every rising edge of START clear both two-reading runs but not ALERT itself. ALERT therefore keeps its last state while START is low, and a policy that pulses START for single readings never moves it. A policy that relies on ALERT must hold START high. In averaging mode the alert compares the mean's CODE, without CODE_FINE.

For a trip temperature T the trip code is TRIP = floor(c0 - T (c0 - c70)/70) from the trim codes c0 and c70 below. One code is 0.41 to 0.44 C over the corners, so HYST = 4 gives about 1.7 C of hysteresis. With one reading's noise of 0.23 C rms at tt, a hysteresis of 4 codes keeps ALERT free of chatter at a constant temperature at the trip (model records below).

TRIP, HYST and AVERAGE have no synchroniser. The logic reads TRIP and HYST on the rising CLK edge that ends a reading and AVERAGE on the edge that begins one, so each must be steady for one CLK cycle on either side of those edges. They are safely changed in the cycle that follows the DONE pulse, or at any time while START is low and no reading is under way.

## Start-up and reset

RST_N must stay low until 2 ms after VDD, VSENS and IBIAS are all within range, and again after any of them leaves its range. The buffered output settles within 0.1 mV of its final value 1.07 ms after the supply ramps at ss and 0 C, the slowest case, from either supply order, and a conversion before that would set VALID on a false reading. RST_N is asserted at once and released two rising CLK edges after it rises. Reset clears the bits, cmp_clk, CODE, CODE_FINE, DONE, VALID and ALERT, the conversion count and the sum of a mean, and the alert's two-reading runs, so a thermal policy must ignore CODE while VALID is low.

## Trim

Each part is trimmed at two temperatures, 0 C and 70 C, from a reading in averaging mode at each (CODE + CODE_FINE/4). With the averaged codes c0 and c70 the reading of a code c is

    T = 70 C x (c0 - c)/(c0 - c70)

The trim removes the gain and offset of the core, the buffer, the DAC and the comparator, and the half code of the floor. What remains is the curvature of the core and the buffer, quantization, settling, mismatch residue and noise, as budgeted below.

## Performance

Every figure below comes from one run of `.ci/run` on a clean clone of commit 283328b, which ended SIGNOFF PASS for all five configurations in 24 min 52 s on 8 cores. The sensor, the buffer, the DAC and the comparator are all simulated from their extracted layouts ("extracted" below). Chain figures are single noiseless conversions.

| Corner | Process, VDD, temperature | Codes at 0, 20, 35, 50, 70 C | Trimmed error | Resolution | Window top, bottom (3 sigma) |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 25 C | 595, 549, 513, 477, 429 | 0.84 C | 0.422 C/code | 39.6 %, 38.9 % |
| ss | ss, 1.62 V, 0 C, high R and C | 631, 586, 552, 517, 470 | 0.65 C | 0.435 C/code | 36.2 %, 42.9 % |
| ff | ff, 1.98 V, 70 C, low R and C | 557, 509, 472, 435, 386 | 0.61 C | 0.409 C/code | 43.1 %, 34.9 % |
| sf | sf, 1.62 V, 0 C | 332, 287, 252, 217, 172 | 0.44 C | 0.438 C/code | 65.3 %, 13.9 % |
| fs | fs, 1.62 V, 70 C | 861, 814, 777, 741, 693 | 1.25 C | 0.417 C/code | 13.6 %, 64.5 % |

The trimmed error is the worst of the readings at 20, 35 and 50 C and of 35 C on 1.62 V and 1.98 V, against the trim at the corner's own supply (chain bench). At tt the worst is the 35 C reading at 1.62 V (514 against 513 at 1.8 V), and at fs the 35 C reading at 1.98 V (774 against 777 at 1.62 V), the drawn comparator's trip moving with the supply. The window margins are 3 sigma of 40 mismatch samples at 0 and 70 C (window bench). The corner names the process, supply and temperature at which the other benches run. The chain and window benches sweep temperature themselves.

| Corner | 0 C | 20 C | 35 C | 50 C | 70 C | 35 C, 1.62 V | 35 C, 1.98 V |
|---|---|---|---|---|---|---|---|
| tt | 0.00 | -0.60 | -0.42 | -0.24 | 0.00 | -0.84 | 0.00 |
| ss | 0.00 | -0.43 | -0.65 | -0.43 | 0.00 | -0.65 | -0.65 |
| ff | 0.00 | -0.35 | -0.20 | -0.06 | 0.00 | -0.61 | -0.20 |
| sf | 0.00 | -0.31 | 0.00 | +0.31 | 0.00 | 0.00 | +0.44 |
| fs | 0.00 | -0.42 | 0.00 | 0.00 | 0.00 | 0.00 | +1.25 |

The table gives each reading's trimmed error in C, and the plot shows the same. At ss, sf and fs the corner's own supply is 1.62 V, so the 1.62 V column repeats the 35 C reading.

![trimmed error of the extracted chain at the five corners](chain_trim_error.png)

The plot and the table are made by `make chain-plot` (tools/plot_chain.py) from the chain bench's post logs of that CI run (build/signoff/elbtherm/spec/chain).

| Figure | Limit | Value | Source |
|---|---|---|---|
| trimmed error, typical | 1.5 C | 0.84 C | chain bench at tt, extracted |
| trimmed error, every corner | 3.0 C | 1.25 C (fs) | chain bench, extracted |
| resolution | 0.5 C/code | 0.438 C/code (sf) | chain bench, extracted |
| output sigma at 25 C before trim | 4 mV | 1.07 mV | spread bench, 40 samples at tt, extracted |
| trimmed error at 35 C over mismatch | 1.5 C, 3 sigma | -0.29 C (mean -0.26 C, 3 sigma 0.02 C) | spread bench, 40 samples at tt, extracted |
| buffer phase margin, DAC on and off | 60 deg | 73.4 deg (fs, 70 C) | loop bench at 0 and 70 C, extracted |
| start-up to 0.1 mV | 2000 us | 1072 us (ss, 0 C) | startup bench, both supply orders, extracted |
| comparator decisions | 0.25 LSB | 0.12 LSB at every corner on 1.62, 1.8 and 1.98 V | comparator bench, extracted |
| supply step and ripple during a conversion | 1 code | 1 code (tt, ss, sf, fs), 0 (ff) | supply-step bench, extracted, VSENS driven directly |
| ALERT on the second hot reading after a reset | rises | rises at every corner, and stays low in every run of one reading | chain bench, extracted, TRIP 800 and HYST 4 |
| DAC linearity at codes 128, 256, 512, 768 | 0.5 LSB, every seed | 0.39 LSB | dac_bits bench, 40 samples at tt, extracted DAC |
| comparator band, comparator alone | 0.25 LSB | 0.12 LSB at every corner on 1.62, 1.8 and 1.98 V | comparator_band bench, extracted comparator |
| total power | 3 uW | 2.66 uW | power bench at tt, extracted, with the routed logic |
| model against transistors | 0.5 C | 0 C (equal codes at 0, 20, 50 and 70 C) | model bench at tt |

One reading in averaging mode ran on the transistors at tt and 35 C (`make average-reading` with the files of commit 283328b, benches/averaging.toml, extracted, 14.6 min on one core). Its 16 conversions, read from the DAC's lines and the comparator's decision in B0, all gave 513, the chain's single conversion at 35 C, and CODE and CODE_FINE gave 513.00 on the 195th rising CLK edge. The transient carries no noise, so the conversions of one mean agree.

The bare core falls by 0.276 (ss) to 0.296 (ff) mV/C, sits between 0.092 V (sf, 70 C) and 0.176 V (fs, 0 C), and bows by 0.46 C at tt and 0.83 C at ss after its own trim (sensor bench, extracted). The buffer adds an opposite bow of 0.07 to 0.31 C. The drawn sensor is 5653 um2, the buffer 2630 um2, the DAC 22137 um2 and the comparator 21204 um2.

![vctat of the bare core at the five corners](sensor_vctat.png)

The plot is made by `make plots` (tools/plot_sensor.py) from the sensor's schematic, which gives the extracted levels within 0.12 mV.

## Supply and reference sensitivity

The core's midpoint follows VSENS with a gain of about 0.42, so the reading moves with VSENS and with the ladder that gives VSENS, VREFP and VREFN. The sensor bench prints both sensitivities at 35 C at each corner (extracted sensor; the buffer's gain is close to one and the trim removes it).

| Corner | Reading per mV of VSENS | Reading for 0.1 % of ladder drift |
|---|---|---|
| tt | 1.48 C | 0.86 C |
| ss | 1.56 C | 0.91 C |
| ff | 1.40 C | 0.83 C |
| sf | 1.51 C | 1.00 C |
| fs | 1.45 C | 0.73 C |

A drift of the whole ladder moves VSENS, VREFN and the window together, so its sensitivity is lower than that of VSENS alone. The two-point trim removes a fixed error of the ladder and the part of its drift with temperature that is linear from 0 to 70 C. Any change of the ladder after the trim (load, ageing, a drift that is not linear in temperature) reaches the reading at the rates above, so VSENS must be held to about 0.2 mV for the reading to stay within 0.3 C of its trim.

The reference copy is held from the end of sampling through B0 and floats with the top plate, and the input pair's well and the driver of the sampling switches run from VDD through low-pass filters. With VSENS driven from a low-impedance source, as in the supply-step bench, a step or a ripple of VDD during a conversion moves the reading by at most one code. Through a 10 kOhm VSENS tap, a 1 MHz ripple of 20 mV amplitude moved the reading by more than one code at ff and fs at 70 C (a transient of the whole monitor with every analog block extracted, run outside the project's benches). The supply-step bench converts at the corner's own temperature and supply, then with VDD stepped by 0.1 V inwards a quarter cycle into B7 and back a quarter cycle into B3 (100 ns edges), then twice with a 1 MHz sine of 20 mV amplitude on VDD.

| Corner | Steady code | Step in and back | Ripple of 20 mV amplitude at 1 MHz |
|---|---|---|---|
| tt | 537 | 0 (1.8 to 1.9 V), 0 (1.8 to 1.7 V) | -1, -1 |
| ss | 631 | -1 (1.62 to 1.72 V) | 0, -1 |
| ff | 386 | 0 (1.98 to 1.88 V) | 0, 0 |
| sf | 332 | 0 (1.62 to 1.72 V) | -1, 0 |
| fs | 693 | 0 (1.62 to 1.72 V) | -1, -1 |

The static supply dependence remains: the 35 C reading moves by up to 3 codes between 1.62 V and 1.98 V at fs (chain bench), so the trim should be taken at the supply of use.

## Converter linearity

Every unit of the drawn array is a MIM device of its own, so the array's mismatch is simulated unit by unit. The dac_bits bench reads each bit's capacitance at the extracted top plate by `.ac` and computes the DNL at the major transitions (codes 128, 256, 512 and 768) over 40 mismatch samples at tt. The largest DNL of any sample is 0.39 LSB against 0.5 LSB. At the nominal sample the DNL is -0.20 to -0.22 LSB at every major transition, because the bottom-plate lines of the low bits pick up the top plate's fringe where they cross the row gaps under its metal4 mesh, and the mismatch spreads the DNL at 512 by about 0.06 LSB (sigma). The comparator's own decision band, with its INN on a capacitor of the top plate's measured 6.91 pF, is 15 uV (0.12 LSB) at every corner and supply (comparator_band bench).

## Error budget

The budget below splits the trimmed-error allowance at each corner for single readings and for readings in averaging mode. It is printed by `make budget` (elbtherm.budget) at commit 283328b, from the sensor, noise and window benches at the nominal sample of every corner and the spread bench over 40 samples at tt, with all four analog blocks extracted. All terms are in C.

With single readings the reading and both trim points are single conversions.

| Corner | Curvature | Quantization | Settling | Mismatch | Noise | Total | Allowance |
|---|---|---|---|---|---|---|---|
| tt | 0.59 | 0.42 | 0.10 | 0.02 | 0.70 | 1.84 | 1.5 |
| ss | 0.96 | 0.43 | 0.11 | 0.02 | 0.65 | 2.17 | 3.0 |
| ff | 0.34 | 0.41 | 0.10 | 0.02 | 0.75 | 1.62 | 3.0 |
| sf | 0.75 | 0.43 | 0.11 | 0.02 | 0.69 | 2.00 | 3.0 |
| fs | 0.49 | 0.41 | 0.10 | 0.02 | 0.75 | 1.77 | 3.0 |

In averaging mode the reading and both trim points are means of 16 conversions.

| Corner | Curvature | Quantization | Settling | Mismatch | Noise | Trim noise | Total | Allowance |
|---|---|---|---|---|---|---|---|---|
| tt | 0.59 | 0.10 | 0.10 | 0.02 | 0.18 | 0.14 | 1.13 | 1.5 |
| ss | 0.96 | 0.11 | 0.11 | 0.02 | 0.16 | 0.13 | 1.49 | 3.0 |
| ff | 0.34 | 0.10 | 0.10 | 0.02 | 0.19 | 0.15 | 0.90 | 3.0 |
| sf | 0.75 | 0.11 | 0.11 | 0.02 | 0.17 | 0.13 | 1.29 | 3.0 |
| fs | 0.49 | 0.10 | 0.10 | 0.02 | 0.19 | 0.14 | 1.05 | 3.0 |

Curvature is the bare core's worst trimmed error plus the buffer's bow at 35 C, taken with both signs adding although the two oppose. Quantization is one code at the corner's resolution for single readings, and a quarter code, the step of CODE_FINE, in averaging mode, for the reading and both trim points alike. Settling is a quarter code, the plan's bound for the sampling network from any previous state. The chain's two codes after a reset at 70 C agree within one code at every corner, which is as fine as the chain can show it. Mismatch is 3 sigma of the trimmed error at 35 C over 40 samples at tt. Noise is 3 sigma of the reading, and in averaging mode the trim points carry noise of their own, which reaches a reading at 20 or 50 C with a gain of 0.77 (trim noise).

The noise of one conversion is an estimate from `.noise` (noise bench): 68.7 uV rms at tt (0.23 C rms at the corner's slope) and at most 75.8 uV at ff (0.25 C rms), against 70.8 and 80.3 uV with the schematic converter. A mean of 16 conversions carries a quarter of it, 0.06 C rms at tt. With single readings the typical total exceeds the 1.5 C allowance because the core's slope is 0.29 mV/C against the 0.42 mV/C that the allowance assumed. In averaging mode the total is 1.13 C at tt and at most 1.49 C (ss) elsewhere, so an application that needs the typical limit with noise counted must use averaging mode, at 625 readings a second. The locked rows measure single noiseless conversions, which meet the typical limit without noise (0.84 C at tt, chain bench).

## Power

At tt, 25 C, 1.8 V and 10 kS/s in back-to-back conversion the monitor takes 2.66 uW (power bench, all four analog blocks extracted).

| Part | Power |
|---|---|
| buffer with its IBIAS mirror | 1.347 uW |
| comparator with its reference copy | 0.483 uW |
| DAC and tap charge | 0.028 uW |
| interface buffers at the logic | 0.017 uW |
| sensor, from VSENS | 0.003 uW |
| SAR logic, routed | 0.781 uW (internal 0.571, switching 0.207, leakage 0.002) |
| total | 2.66 uW |

The logic's share is OpenSTA's report on the routed netlist with the typical Liberty (tt, 25 C, 1.80 V) and the flow's extracted parasitics, with the activity of five back-to-back conversions at 120 kHz simulated in Icarus on the routed netlist with the PDK's cell models, TRIP at 500 and HYST at 4 so that ALERT switches. In averaging mode, over five whole means, the logic takes 0.776 uW (logic_average_uw), so the total is the same in both modes.

## SAR logic

rtl/sar_ctrl.sv is synthesised to sky130_fd_sc_hd and placed and routed by the PDK's stock OpenROAD flow (`make flow`, flow/config.mk), timed and repaired at ss, 1.60 V, -40 C and ff, 1.95 V, -40 C with a 5 % derate. At 1.60 V the cells are slower cold than hot, so the cold ss view bounds 0 to 70 C. There is no 1.98 V view, and the 5 % early derate on the 1.95 V view stands for the top of the supply range.

| Figure | Limit | Value |
|---|---|---|
| cells after synthesis | | 440, of which 58 flops (3570 um2) |
| cells after routing | | 504, with 57 repair and 16 clock buffers and inverters, besides taps and fill |
| placed area | | 4499 um2 in a die of 98.5 um square |
| worst setup slack | 0 ns | 1156.7 ns (ss) |
| worst hold slack | 0 ns | 0.19 ns (ff) |
| violations left by the router | 0 | 0 |

The cmp input is constrained to settle within 3 us of the falling CLK edge that raises cmp_clk. TRIP, HYST and AVERAGE are not timed (false paths), because they are settings that must be steady around the edges that read them (Thermal alert). The figures come from the flow bench of the same CI run on the routed database.

## Model

model/elbtherm.sv is a real-number SystemVerilog model of the monitor, driven by the SAR logic itself. Its front end is

    vctat = CORE_LEVEL + CORE_SLOPE (T - 35 C) + CORE_CURVATURE (T - 35 C)^2 + CORE_CUBIC (T - 35 C)^3
    vbuf  = CORE_LEVEL + BUFFER_OFFSET + BUFFER_GAIN (vctat - CORE_LEVEL) + BUFFER_CURVATURE (vctat - CORE_LEVEL)^2

and its converter holds vbuf + n when sample_top falls and keeps a bit when the held value lies more than COMPARATOR_OFFSET above the trial level VREFN + (VREFP - VREFN) d/1024. The noise n is one Gaussian draw per conversion with an rms of NOISE_RMS from the seed NOISE_SEED, and it is exactly zero when NOISE_RMS is zero, which is the default. The model bench fits the parameters at the corner in hand from operating points of the extracted sensor and buffer at 0 to 70 C and from the trip levels of one trial code at 0 and 70 C on the whole converter path, and runs the transistor chain at 0, 20, 50 and 70 C beside the model. It never sets NOISE_RMS, because one noisy draw at 0.23 C rms would take half of the 0.5 C agreement limit.

| Parameter | Value at tt |
|---|---|
| CORE_LEVEL | 133.79 mV |
| CORE_SLOPE | -290.2 uV/C |
| CORE_CURVATURE | -92.1 nV/C2 |
| CORE_CUBIC | 2.79 nV/C3 |
| BUFFER_OFFSET | 3.38 mV |
| BUFFER_GAIN | 1.022 |
| BUFFER_CURVATURE | 0.372 /V |
| VREFN | 75.1 mV |
| VREFP, effective | 201.51 mV |
| COMPARATOR_OFFSET, effective | -1297 uV |

VREFP and COMPARATOR_OFFSET are the converter's effective window and offset, not the tap and the comparator alone. The trips lie 486 uV (0 C) and 717 uV (70 C) below the nominal trial levels, mostly the drawn comparator's own offset, and the array's fringe and termination unit scale the trial levels, so both land in these two parameters. The core's cubic term is small but not negligible, because without it a quadratic leaves about 30 uV (a quarter code) at the trim points. The model's vbuf lies within 4 uV of the block runs, and its codes equal the chain's at 0, 20, 50 and 70 C (595, 549, 477 and 429), so the agreement row reads 0 C.

The long records are taken on the model (`make model-records` at commit 283328b, tt parameters). Without noise, over 0 to 70 C in 0.1 C steps, the model's trimmed error is at most -0.67 C (at 22.6 C) and 0.33 C rms, which is curvature and quantization of the reading and of both trim points alone. Its converter has all 1023 transitions with no missing code (vbuf steps of 1/64 code), DNL and INL below 1e-5 LSB, as an ideal array and one offset give.

With noise the records use 68.7 uV rms per conversion (0.56 LSB), the noise bench's estimate at tt, and fixed seeds. TRIP is the model's noiseless code at 45 C (489), which it reaches at 44.70 C, and HYST is 4 codes, so the noiseless release lies at 43.04 C.

| Record, with noise | Single readings | Averaging mode |
|---|---|---|
| ramp 0 to 70 C and back at 0.01 C a reading: ALERT rose at | 44.57 C | 44.53 C |
| ALERT fell at | 43.14 C | 42.85 C |
| ALERT changes over the ramp | 2 | 2 |
| constant temperature at the trip, readings | 100000 at 44.70 C | 20000 at 44.49 C |
| share of those readings at or below TRIP | 0.50 | 0.42 |
| ALERT changes at constant temperature | 1 (set once) | 1 (set once) |
| trimmed error 0 to 70 C in 0.1 C steps, trimmed at the mode's own noisy readings at 0 and 70 C, worst | 1.20 C (67.1 C) | -0.47 C (30.0 C) |
| the same, rms | 0.38 C | 0.18 C |

The constant-temperature runs sit where the noise makes a reading hot about half the time, the worst case for chatter, and ALERT was set once and never cleared in either mode. The averaged run sits half a code colder than the single one, because the mean's CODE is truncated, so a mean counts as hot whenever it lies below TRIP + 1. On the ramp, averaging mode set ALERT 0.04 C and cleared it 0.29 C colder than single readings.

![ALERT of the model over a slow ramp with noise](model_alert_ramp.png)

![trimmed error of the model from 0 to 70 C](model_trim_error.png)

The plots are made by `make model-records` (tools/plot_alert_ramp.py and tools/plot_model.py).

## Layout

Each analog block is drawn by one Magic script and passes DRC in KLayout and Magic and LVS in its own configuration. The sensor's fingers lie in rows with a dummy at both ends, and the buffer's input pair is a common centroid (DABBAD). The DAC's 1024 units (layout/elbtherm_cap_unit.tcl, 1.6 um MIM squares) sit in a 32 by 32 grid inside a ring of 132 dummy units on VSS. Bits 9 to 6 take whole columns in mirrored pairs about the centre, and bits 5 to 0 and the termination unit share the two centre columns, so every bit's centroid lies on the array's centre. The top plate runs on a metal4 mesh over every row and column gap, clear of the metal2 bit lines below, and carries 640 fF of extracted wiring and fringe beside the 6.27 pF of its units. The comparator's input pair is a common centroid with dummies in a well of its own, its integrating capacitors are two equal MIMs side by side, and its reference copy is 1025 of the DAC's units on the same grid and mesh, whose node carries 675 fF of wiring, so the copy's 6.95 pF follows the top plate's 6.91 pF within 0.6 %.

| Cell | Area | Extracted wiring |
|---|---|---|
| sensor | 5653 um2 | 675 fF |
| buffer | 2630 um2 | 269 fF |
| DAC | 22137 um2 | 1687 fF |
| comparator | 21204 um2 | 1217 fF |

![sensor layout](sensor_layout.png)

![buffer layout](buffer_layout.png)

![DAC layout](dac_layout.png)

![comparator layout](comparator_layout.png)

## Limitations

The drawn comparator trips 0.6 to 2.1 mV below its schematic at tt, ff, sf and fs (comparator_band bench: -765 uV at tt, -2.1 mV at ff), and its trip moves by about 0.3 mV over the supply range at fs. The trim removes a constant offset and its linear drift, and the supply-step row holds, but the 35 C reading at fs on 1.98 V lies 3 codes from the one on 1.62 V. The DAC's low bits are about 0.2 LSB heavy from the top plate's fringe. The core's bow (0.46 C at tt, 0.83 C at ss), its level (0.092 V at sf and 70 C) and the upper device's gm/ID (16.5 /V at 70 C, ff) miss the plan's targets of 0.3 C, 1.0 C, 0.15 V and 20 /V. The follower settled a 200 mV step at ss, 70 C and high C in 14.6 us against the 12 us budgeted (schematic array), and the drawn array adds about 8 % of fringe capacitance to its load, which the chain's two codes after a reset at 70 C (equal at every corner) cover but no settling bench has timed. The logic's 0.78 uW, with the mean's sum and the alert, is about twice its 0.4 uW share of the power plan, within the 3 uW total. The single-reading error budget at tt (1.84 C) exceeds the typical 1.5 C once noise is counted, and the typical limit with noise holds in averaging mode only (1.13 C). ALERT moves only with readings of one START-high run, and TRIP, HYST and AVERAGE have no synchroniser.
