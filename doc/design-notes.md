# Design notes

Failures met while building the monitor, with their cause and fix.

## Equal-length core rises with temperature

A diode-connected PMOS on a diode-connected NMOS of equal length rose with temperature at every corner for all 72 pairs of flavour, length (1 to 8 um) and finger ratio (8:1 to 1:4) in the bare-core sweep (`make sensor-candidates`). The PMOS threshold falls faster with temperature than the NMOS one, and the log term of a finger ratio is too weak to turn the slope. The core now uses a short wide nfet_01v8 (0.25 um, 48 fingers) under a long pfet_01v8_lvt (20 um, one finger), which falls by 0.59 mV/C at tt and 0.43 mV/C at sf. The sweep and the choice are in the sensor note.

## Bow of the chosen core

The chosen core is not straight. At tt its midpoint lies 2.3 mV above the line through its 0 and 70 C levels at 35 C, so a two-point trim reads 3.9 C low there (`signoff sim signoff/elbtherm.toml window --corner tt --samples 0`, schematic: vbuf 0.35318 V at 0 C, 0.33493 V at 35 C, 0.31211 V at 70 C). The upper device runs in strong inversion, so the core current rises about sixfold from 0 to 70 C, and the gate voltage of the weak-inversion lower device follows the logarithm of that current. Every falling candidate in the sweep that keeps vctat above 0.25 V bows by 3.7 to 4.1 C. The core was replaced by one whose two devices stay in weak inversion (next note). With it the chain reads within 1.05 C at tt and 1.40 C at its worst corner after the trim.

## Weak-inversion core: start-up against level and bow

No candidate of the bare-core sweep (`make sensor-candidates`: nfet_g5v0d10v5, nfet_01v8, nfet_01v8_lvt or nfet_05v0_nvt under pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt or pfet_g5v0d10v5, fingers at least 4 um wide) meets every target of the plan at once. The few that keep gm/ID of both devices at 20 /V or more, bow by at most 0.3 C at tt and 1.0 C everywhere and stay above 0.15 V pass well under 0.1 nA at ss and sf at 0 C, which breaks the start-up row. Thick-oxide lower devices on 4 um and longer channels carry about 10 pA per pF of their own gate capacitance there, against the 55 pA/pF that settling within 2 ms needs, so none of them starts in time (6 ms and more with 1 pF of filter, bare core). The chosen core is a thin-oxide pair, nfet_01v8 1536/0.5 in 48 um fingers under pfet_01v8 64/16 in 4 um fingers with 1 pF of filter. It trades level for bow and start-up. Its output lies at 0.095 to 0.18 V, below the plan's 0.15 V, and the pfet_01v8 flavour's own slope factor of about 1.8 holds its gm/ID at about 16.5 /V at 70 C. The comparison is in the sensor description.

## Narrow fingers bow the core after extraction

The first weak-inversion core (nfet_01v8 1024/0.5 in 256 fingers of 4 um under pfet_01v8 32/8) read within 1.05 C at tt and 1.40 C at every corner in the chain on its schematic, but 2.19 C at tt and 3.57 C at ss once the drawn sensor was extracted (`signoff sim signoff/elbtherm.toml chain --corner tt,ss`). Magic extracts every finger as a device of its own, and the kit's threshold shift has a narrow-width term in the width of an instance, so one 256-finger instance and 256 separate 4 um fingers differ: the bare core bowed by 1.49 C and 4.11 C at ss in the two forms, while junction areas changed nothing. The candidate sweep now writes every finger as its own device and sweeps the finger width, the schematic writes each core device as equal one-finger devices in parallel (mult), and the lower device has 48 um fingers, which bow the core by about a third of what 4 um fingers do.

## Input pair of the follower near triode at fs

A pfet_01v8_lvt input pair has a source-gate voltage of only 0.33 to 0.45 V at 70 C. At fs with 0.155 V at the input only 0.19 V was left across the input device above the mirror's gate voltage, and the buffer's share of the bow rose to 0.16 C on a wide input and 0.43 C on a 0.43 mV/C input, against 0.02 to 0.04 C at the other corners (block runs with a linear input, schematic). The pair is now pfet_01v8, whose higher threshold leaves at least 0.42 V across it.

## Tail squeezed at 1.62 V and 0 C

A pfet_01v8 pair of 32/2 with its body on VDD needed about 1.0 V of source-gate voltage, which left 0.10 V across the tail at sf and 0 C with 0.5 V at the input and cut the tail current by about 20 %. The pair now sits in its own n-well tied to the tail, which removes the body effect, and is 64/1. The tail keeps at least 0.21 V and 566 nA everywhere.

## Follower settling at ss, 70 C and high C

A 200 mV step on the sampling array settles to 40 uV in 14.6 us at ss, 70 C and high C (11.2 us at tt), against the 12 us that the settling budget assumed (block run with the DAC as load, schematic). The kit's pfet_01v8 has a subthreshold slope factor near 1.9 at 70 C, which caps the pair's gm/ID at about 18 /V against about 9.9 pF of array, C_L and switches. A wider pair or another mirror size gained less than 0.5 us. It is left as it is because sampling lasts 16.7 us, and the chain's two codes after the reset at 70 C agree at every corner.

## Mirror flavour of the follower

An nfet_01v8_lvt mirror raised the buffer's offset sigma to 1.3 to 1.5 mV against 1.0 mV for nfet_01v8 of the same area, and doubled the curvature of its offset over temperature. The mirror is nfet_01v8.

## Buffer's share of the bow at the core's low level

The buffer's own share of the bow (vbuf's trimmed error at 35 C less vctat's) is 0.12 C at tt, 0.13 C at ss, 0.12 C at ff, 0.31 C at sf and 0.07 C at fs (window bench, extracted sensor and buffer, first seed of the CI run), above the 0.1 C of the plan. It has the opposite sign to the core's bow, so vbuf bows less than vctat. It grows where the core sits lowest (sf, 0.092 V at 70 C), because there the mirror's output device runs at about 4 U_T of drain voltage and loses part of its current. A plain five-transistor follower has no device to shift that level, and the locked rows hold with it, so it stays and counts in the curvature term of the error budget.

## Metal capacitor models of the kit do not load

The wire loads were first written with the kit's metal capacitor models (mcm1f, mcm2f). In the combined model library that signoff loads, these models refer to parameters (cm1f, cm1fsw and so on) that no file of that library defines, so ngspice stopped with "Undefined parameter [cm1f]". The estimated wire loads are now kit vpp capacitors (sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield, about 9 fF) on vctat, vbuf and both taps. They do not follow the cap corner.

## Digital node names that equal port names

The first chain run never converted. Inside the top level the logic's digital nodes were named clk, start, rst_n, done and valid, which SPICE, ignoring case, took to be the ports CLK, START, RST_N, DONE and VALID. The bridges then drove the pins. Every digital node inside the top level now ends in _l.

## Sweep settings that differed from signoff's

The first candidate sweep ran ngspice without `ngbehavior=hsa`, which signoff sets, and gave the chosen core a slope of -0.606 mV/C at tt where signoff's own run gives -0.587 mV/C. The sweep tool now writes signoff's start-up settings next to its decks.

## Logic model silent after the first transient

In the chain deck every transient after the first showed no conversion at all: DONE, VALID and CODE stayed at 0. The deck freed its vectors with `destroy all` between temperatures, and after that ngspice no longer evaluated the d_cosim instance in the next transient (the same happens in tests/cases/sar_cosim_smoke.sp with a second run after `destroy all`). The deck now keeps its vectors, which are few because it saves only the outputs.

## Run time of the chain

With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1, which doubled the number of time points of the chain (1616 against 743 in the first 60 us at tt). The first chain deck therefore ran seven 287 us transients with a 200 ns step and xtrtol=7; it took about 15 minutes a corner and its decisions were numerically wrong (the notes below give the causes). A 20 ns maximum step decided correctly but took about 6.5 minutes for one of those transients.

The chain now follows the revised plan: two conversions after a reset inside B9 only at 70 C, and one conversion from tracking at 0, 20, 35 and 50 C and at 35 C on 1.62 V and 1.98 V. Each transient stops half a cycle into the next conversion (17.5 cycles, 35.5 for the reset run). Every bench that converts includes benches/transient.spice (reltol=1e-5, xtrtol=70, output step 200 ns, time step at most 50 ns). With these settings the chain took 3 min 3 s at tt on one core (`signoff sim signoff/elbtherm.toml chain --corner tt`, schematic); ss, ff, sf and fs took 2 min 59 s to 3 min 9 s each, run the same way.

## Comparator decisions that do not repeat

In the whole chain (`signoff run signoff/elbtherm.toml`, schematic) the two conversions that follow the reset inside B9 gave different codes at one temperature at every corner, for example 547 and 544 at tt and 20 C and 475 and 541 at ff and 50 C, so the chain post stops. A run at tt and 35 C that saved the analog nodes shows vbuf at 0.33493 V and the top plate at VREFN at the end of each sampling phase, the same to the last digit for both conversions. The difference therefore arises during the bit cycles and not in sampling. Two causes were found. The first version of the comparator kicked the floating top plate by 6.7 mV at 1.62 V and 8.9 mV at 1.98 V while the tap recovered in nanoseconds, its tail was never reset, so each decision remembered the one before, and its weak SR latch could rest at 1.6 V. The cell now holds its reference input on a sampled copy of the top plate (1025 units and the same wire load and switch), resets its tail while CLK is low and drives OUT from kit NAND gates. In block runs with a 2 ns step it decides to about 3 uV, with an offset change under 6 uV from 1.62 to 1.98 V. The second cause is the chain deck's time step and tolerance, described below. With a 20 ns step the chain gave 506 and 506 at tt and 35 C on 1.62, 1.8 and 1.98 V, and with the present settings the two codes after the reset at 70 C are 398 and 398 at tt. The copied reference costs a second 6.3 pF array, about 13% more energy per decision and 25.7 uV of kT/C noise, and it departs from the plan, which had rejected a sampled reference for that noise.

## Buffer gain with a plain mirror

With a plain NMOS mirror the first follower's open-loop gain stopped near 41 dB at VOUT = 0.25 V, whatever the mirror length (L = 8 um and 16 um gave the same), because a single device keeps about 20 nS of output conductance there in these models. That follower then got a self-cascode mirror (nfet_01v8_lvt 12/2 over nfet_01v8 12/12). The five-transistor follower that replaced it has a plain nfet_01v8 64/4 mirror again, with a loop gain of 35.1 to 35.8 dB at 0.15 V (buffer_loop bench, extracted buffer). Its gain error is a near-constant scale that the two-point trim removes, and what is left of it shows in the buffer's share of the bow.

## Kit delay cell that fails at ss

The DAC's break-before-make chains were first tried with sky130_fd_sc_hd__dlygate4sd3_1, whose pfet_01v8_hvt stops ngspice with a model-parameter check at ss (0 and 70 C) and voids the run. The chains use clkdlybuf4s50_1, which runs at every corner.

## MIM unit below the layout generator's minimum

The DAC unit is 1.6 um by 1.6 um, which the drawing rules allow (1 um), but Magic's MIM generator stops at 2 um. The array and the comparator's copy of it will have to be drawn by hand or the unit raised to 2 um (9.2 fF, a 9.5 pF array), which changes settling, noise and power. This is open until the layout is drawn.

## Newton tolerance and the floating top plate

During the bit cycles the top plate and the comparator's held reference float on about 6.3 pF each. In runs of the DAC with the comparator (the set-up of the comparator bench, tt, schematic) with ngspice's default reltol=1e-3, and also with 1e-4 and 3e-5, the charge on these nodes drifted by a few hundred uV over a conversion, and decisions of 120 to 300 uV came out inverted whatever the step (a 1 us and a 20 ns maximum gave the same). With reltol=1e-5 every decision came out right. A larger xtrtol (700) changed nothing, and method=gear was slower. xtrtol=70 with reltol=1e-5 keeps the count of time points near that of the first deck (about 6200 points for 150 us).

## Operating point at 70 C under KLU

With KLU and reltol=1e-5 the operating point of the chain at 70 C failed: gmin and source stepping did not converge, and ngspice went on from a transient operating point, which was slow and left the latch metastable. The Sparse solver converges there (vbuf 0.30888 V at tt, 70 C), so the benches keep it although KLU was about 15 % faster. The chain post now fails when the deck's log shows that a transient operating point was started.

## Latch regeneration inside one time step

The comparator integrates for about 0.6 us after cmp_clk rises and then regenerates. With steps of up to 200 ns the regeneration fell into one or two steps, and at tt, 35 C and 1.98 V the MSB was kept although the top plate lay 0.93 mV above the reference, so the chain read 529 against 505. The comparator bench at the same supply and settings decided correctly to 10 uV, so it did not catch this case. One conversion at tt, 35 C and 1.98 V, run by hand from the chain's deck with only the step changed (schematic): a maximum step of 200 ns gave 529 (19 s), 100 ns gave 503 (20 s), 50 ns gave 505 (23 s) and 20 ns gave 505 (33 s); xtrtol of 7 or 1 in place of 70 at 200 ns also gave 505 (31 s and 50 s). At 1.8 V the 50 ns and 20 ns runs both gave 506 (22 s and 32 s). Every bench that converts now caps the step at 50 ns.

## Logic outputs held over from the previous transient

After the chain was changed to one conversion from tracking, the runs at 20, 35 and 50 C read 1023, 1008 and 940 at tt. In every transient after the first the array never sampled: the sample outputs of the logic stayed low from the start until the first DONE. The Verilator shim that ngspice's vlnggen compiles into the logic model keeps the outputs that it last reported in a static table and reports only changes, while ngspice sets every d_cosim output to 0 at the start of each transient. An output that is high after reset (sample and sample_top) and was high at the end of the previous transient is therefore never reported. The chain deck now ends every transient half a cycle into the next conversion, where both are low, and the chain post fails a run whose sample output never rose before its first DONE.

## Comparator trip point

The comparator bench puts the DAC and comparator through sample and MSB decisions with vin stepped in 150 uV and then 15 uV steps. In the CI run on a clean clone (`make test`, schematic) it trips at +105, +180 and +255 uV at 1.62, 1.8 and 1.98 V at tt, from +60 uV (ss and sf, 1.62 V) to +435 uV (ff and fs, 1.98 V) over the corners, with every decision on the 15 uV grid in order everywhere (resolved_uv = 15). A chain run at tt, 35 C and 1.98 V that saved the comparator's nodes shows both inputs kicked up when the tail turns on, the held reference by 10 mV and the top plate by 16 mV; the held reference recovers through its own switch, while the top plate recovers through the array's bottom plates on the 10 kOhm taps (about 63 ns), and the difference during integration sets the trip point. A constant trip point is removed by the trim, but it moves over the supply range by 150 uV at tt and 240 uV at ff and fs, about 0.7 and 1.1 codes, and that counts in the readings at 1.62 and 1.98 V.

## Break-before-make chains longer than needed

The first DAC drivers delayed each step of break-before-make with 12 clkdlybuf4s50_1 cells (3.0 ns at ff, 3.9 ns at tt) and gave every bit a delay cell loaded with a 4 um by 4 um MIM, which added many fast nodes to every transient of the chain. Three cells a chain are enough: in a run of the drivers alone at each corner (schematic, threshold 0.4 V) the vin switches open 0.84 ns (ff), 1.08 ns (tt), 1.34 ns (fs), 1.50 ns (sf) and 1.67 ns (ss) after the top switch, and the reference switches close 1.03 to 2.47 ns after the vin switches open. The per-bit delay cells are gone: each nor3 now takes the other switch's gate, so a switch closes one gate delay after the other opens.

## Fine pass of the comparator bench narrower than the coarse step

The comparator bench first stepped its fine pass by 10 uV, 110 uV in all, around the trip point that the coarse pass placed between two trials 150 uV apart. At ss and 1.62 V the trip point lay 60 to 75 uV from the centre, so every fine trial fell on one side and the bench printed resolved_uv = 1e6 (`signoff sim signoff/elbtherm.toml comparator --corner ss,ff --at vdd=1.62,1.98`, schematic). The fine pass now steps by 15 uV and spans 165 uV; the same case then gave a trip point of +60 uV with every decision in order.

## Noise analysis in a deck with other AC sources

`.noise` stops with "Noise input source ... has no AC value" unless its input source carries `ac 1`, while an `.ac` run adds up every AC source in the circuit. The noise deck keeps `ac 1` on its noise inputs and sets them to zero with `alter @source[acmag] = 0` before its `.ac` runs. `.noise` uses only its named input, so the current probes of the `.ac` runs do not change it (74.129 uV before and after, schematic).

## Save list and vectors between analyses

A `save` of node vectors made `.noise` fail with "no data saved for Noise analysis", so the noise deck has no save line. A vector made by `let` lives in the plot of its analysis, and the plot names depend on the order of analyses, so the noise and sensor decks keep each result in a control variable (`set x = "$&x"`) and rebuild their figures in the last plot.

## Held comparator gate drifting in the noise deck

With its sampling switch off, leakage pulled the held gate of the comparator copy in the noise deck to 15 mV, and the pair split its current 3.0 uA against 0.06 uA, which made its noise estimate meaningless. A noiseless 1 nS element to the VREFN level holds the gate within 0.3 mV and does not load the node above a few tens of hertz. It sits only on that copy in the bench, never in the product.

## Noise of one reading with the shallower core

The noise bench estimates one reading at 70.8 uV rms at tt (sampled network 60.8 uV, comparator 26.0 uV, reference copy 25.1 uV; extracted sensor and buffer, estimates from `.noise`) and 80.3 uV at ff. At the new core's slope of 0.29 mV/C that is 0.24 C rms at tt, or 0.72 C at 3 sigma, against the 0.5 C that the plan's budget gives one reading. The error rows use noiseless conversions, so no row moves. The trim points are averaged over 16 conversions in production, and the datasheet states the noise of one reading and of an average.

## Candidate sweep against wrdata's argument limit

The first sweep of all candidates wrote every level with one `wrdata` line, which ngspice refuses with "too many args" beyond a few hundred vectors. The sweep tool now saves and writes its vectors in chunks of 200.

## Candidate start-up against a ramped supply

The first start-up runs of the candidate sweep took their final level from an operating point with VSENS given only as a ramp, which ngspice evaluates at time zero, so every candidate read as never settling. The source now carries `dc 0.9` beside its ramp.

## Stuck comparator after the reset run

In the whole run of the models configuration (`signoff run signoff/elbtherm.toml`, extracted sensor and buffer) the 35 C reading at 1.62 V came out as 512 at sf and 1023 at fs, the codes of a comparator that never changes its decision, while the same transient at 1.8 V gave 246 and 769. A second run of the same deck at sf and fs gave 246 and 769 for both, and the crossings run once lost a DONE in the same place, so the fault does not repeat. It appeared only in the transient that followed the reset run, which stops in the third conversion with trial bits that depend on the code, while every other run stops at the same point of its second conversion. The Verilator shim carries its last reported outputs from one transient to the next, so that run leaves a state behind that no other run does. The reset run now comes last in the chain deck.

## Unknown check on a concatenation in Icarus

Icarus 13 reported `$isunknown({a, b})` as unknown for every concatenation, even of known signals, so the reset test flagged outputs that were defined. The reset test checks each output on its own.

## Counter folded in a timed loop in Verilator

In Verilator 5.046 a run counter inside a `while` loop with `continue`, in an `initial` block with delays, was folded to a constant, and the model's driver printed `model runs 0` after a full run. The loop is written without `continue`.

## Slow Liberty view of the logic

The flow first took sky130_fd_sc_hd at ss, 1.60 V and 100 C as its slow view. At 1.60 V the cells are slower cold, and ss at -40 C gave less setup slack and 0.09 ns of hold slack on a removal check of the reset synchroniser, against 0.13 ns at the views that the flow had repaired. The slow view is now ss at -40 C.

## Error budget with one reading

With the noise of one reading at 3 sigma (0.72 C at tt, estimate from `.noise`) the typical budget sums to 1.86 C against the 1.5 C allowance (`make budget`). The curvature term is 0.59 C against 0.40 C and the noise term 0.72 C against 0.50 C, both because the core falls by 0.29 mV/C where the plan assumed 0.42 mV/C. The locked rows use noiseless conversions and hold. With the reading averaged over 16 conversions the typical sum is 1.32 C, so the datasheet states both and recommends the average where 1.5 C is needed.

## Kit cell views rewritten by Magic

The first DAC script ended with `writeall force`, which wrote back every cell in memory, the kit's standard-cell views under the PDK's sky130_fd_sc_hd/mag folder among them (inv_1, nor3_1, buf_1, buf_2, or2_2, clkdlybuf4s50_1, tapvpwrvgnd_1, then nand2_1 and nand3_1 from the comparator script). A GDS written from each rewritten view matched the kit's GDS on every layer (KLayout XOR, no difference), so nothing changed in substance. Both scripts now save only their own cell and its generated devices, and the comparator script marks the shared MIM unit read-only.

## Bottom-plate lines under the MIM unit

Each unit drops its bottom plate by a via2 onto a metal2 line of its own bit, under the plates. With six lines under one column of 1.88 um plates, the metal3 pads of the outer vias stood outside the plate and came within 1.34 um of the next MIM (capm.11). The array widens every plate to 2.08 um and sets the lines 0.35 um apart, so every unit keeps the same plate.

## Latch-up tap distance in the drawn converter

Magic's full rules check the 15 um tap distance (LU.2, LU.3), which the kit cells alone do not meet in a long row. The DAC's switches, its top-plate switch and the middle of its delay chain, and the comparator's 12 um pair fingers, were too far from a tap. The DAC gained a substrate tap row under the switches and a tap cell in every driver slice, and the comparator a second n-tap above the pair's gate tracks.

## Integer division in the layout scripts

Tcl's `$w / 2` is an integer division when w is written as 1, so the 1 um switches of the DAC and the latch devices of the comparator were placed half a micron off. In the comparator the gate bar then covered both diffusion strips and shorted the latch nets to VSS, and in the DAC the gate vias of the top-plate switch missed. Both scripts divide by 2.0. LVS and extraction caught both, DRC did not.

## Pin positions of the kit cells

A contact placed at the label of buf_2's X output created local interconnect of its own and broke li.3, because the cell's pin geometry does not lie under its label everywhere. Contacts to kit cells now sit where the cell's local interconnect or poly contact is drawn.

## Decision memory in the first drawn comparator

The first extracted comparator decided with a memory of 30 to 60 uV, which widened its band to 0.49 LSB at ff (comparator_band bench). Its clock columns ran beside reset_n and the pair's integration tracks had unequal lengths, which, with the load that OUT puts on set_n and reset_n, unbalanced the second latch that MKR and MKS form with MA and MB. With the clock columns in the centre and the pair's tracks running full width in the order integ_p, tail, integ_n, the band is 15 uV at every corner and supply, the finest that the bench resolves.

## Trip point outside the band bench's first pass

At ff and 70 C the drawn comparator trips at -1 to -2 mV on the band bench, outside the first pass's span of 0.83 mV each side, so the bench printed no band. The bench repeats its coarse pass, at most four more times, until the trip lies inside it. A constant offset of this size is removed by the trim.

## Fringe of the top plate on the low bits

The drawn array's bottom-plate lines of the two centre columns (bits 5 to 0 and the termination unit) each cross every row gap under the top plate's metal4 mesh and pick up its fringe there. The low bits come out about 0.22 LSB heavier than their share, so the DNL at the major transitions sits at -0.20 to -0.22 LSB before mismatch (`signoff sim signoff/elbtherm_dac.toml dac_bits --corner tt --samples 0`, extracted). Over 40 seeds the largest DNL is 0.34 LSB against the 0.5 LSB row, so the lines were left as they are.

## Mismatch of the MIM unit

The plan took 0.46 % for the mismatch of one 1.6 um unit. The kit's model divides sw_mm_cmim (0.47 %) by the square root of the drawn area with its 0.15 um bias on each side, which gives 0.27 %. Over 40 seeds the extracted array's DNL at code 512 spreads by 0.064 LSB (sigma) and the schematic's, whose bits are each one device with m copies and one draw, by 1.65 LSB. The dnl row keeps the plan's 0.15 LSB estimate as the basis of its half-LSB limit.

## Reference copy sampled again in every bit cycle

A fall of VDD by 0.1 V inside B7 raised the top plate and the comparator's reference copy alike by about 4 mV, but the copy was sampled again from VREFN at the next low phase of the comparator clock while the floating top plate kept its share, and the conversion moved by 5 codes at tt and 17 at ss. The copy's switch now takes the DAC's top-plate driver net (TOP_ON), so the copy is held from the end of sampling through B0 and floats as the top plate does. With this change alone a step inwards from each corner's supply moved the conversion by at most one code, but a 20 mV ripple at 1 MHz still moved it by 3 to 4 codes at tt (`signoff sim signoff/elbtherm.toml supply_step --corner tt`, schematic DAC and comparator).

## Ripple through the pair's bodies

With 20 mV of ripple on the comparator's supply alone, the trip point moved by about 165 uV either way with the ripple's phase (a bench of the DAC and comparator alone with a 2 us clock). The ripple reached both gates of the pair through their gate-body capacitance and left the top plate through the bottom plates, their switches and the 10 kOhm taps, but the copy straight to VSS, so it became differential. The shift disappeared with ideal taps and with the bodies on a quiet supply. The pair now sits in a well of its own (pair_well), fed from VDD through two pfet_01v8 of 0.42/8 in series and held by a PMOS capacitor in the same well. With 1 pF of capacitor the shift fell to about 15 uV, and the final 32/8 device gives about 2 pF (next note). Moving the copy's bottom plates to the VREFN tap instead, to match the top plate's return, was tried and dropped, because the kick-back through the shared tap gave an offset of -480 uV and a larger shift.

## Ripple through the sampling switches

The gates of the vin switches sit at VDD while sampling, so they coupled the ripple onto the bottom plates and vbuf, which the follower cannot hold at 1 MHz (about 90 uV at tt). Filtering the bit drivers changed almost nothing. The buf_2 that drives sample_on now runs from a supply filtered in the same way as the pair's well, and the falling edges that end sampling, and so the break-before-make order, are unchanged. With 1 pF filter capacitors ff still moved by 2 codes, because the fast PMOS resistors filter least there, so both capacitors are about 2 pF, and the row is met at every corner on the schematic (1, 0, 0, 1 and 1 codes at tt, ss, ff, sf and fs).

## First conversion after the reset in the supply-step bench

Without any disturbance the first conversion after the reset read 531 at tt where the later ones read 530, because it follows the long tracking period. The supply-step bench reads each stepped conversion against the steady one just before it and runs one conversion first to warm up.

## Held comparator off in the noise bench

With the drawn comparator the noise bench's held copy found an operating point at tt with reset_n at 0.02 V despite its nodeset, which cut the tail and left the pair with 20 pA, so `.noise` gave 117 uV for the comparator and 133 uV for one reading. set_n and reset_n float in that state, and the leakage of the extracted cell tipped them. Noiseless 1 nS elements now keep both at VDD, as the precharge leaves them, and the comparator's term is 27.4 uV at tt (`signoff sim signoff/elbtherm.toml noise --corner tt`, extracted).

## Offset of the drawn comparator

The drawn comparator trips at -765 uV on its band bench at tt and 1.8 V, and at +120 (ss), -2100 (ff), -585 (sf) and -1155 uV (fs), against -60 uV for its schematic at tt. In the whole converter path at tt the trip lies at -486 uV at 0 C and -717 uV at 70 C (model bench), against +203 and +245 uV with the schematic comparator, so the chain's codes rose by about six. The extracted wiring shows where the two sides differ: INN has 0.96 fF to clock_bar that the copy's node lacks, which kicks it by about 0.25 mV when the clock rises, and 0.7 fF more to the tail (about 0.1 mV), integ_p has 1.9 fF more to the tail than integ_n, and the decision nodes differ by 0.3 fF (latch_p and latch_n) and 0.6 fF (set_n and reset_n). By hand the first two could account for about half of the shift at tt, and the rest may come from the decision nodes' imbalance referred to the input. Neither was confirmed by a run. A constant offset and its linear drift over temperature are removed by the trim, its dependence on VDD is within the supply-step row (at most one code), and the monitor's comparator bench now repeats its coarse pass when the trip lies outside it (at fs it lay at -990 uV, outside the first pass's 0.83 mV).

## Spacing rules met while drawing the converter

Several first drafts of the DAC and comparator scripts failed DRC on spacing rules that the kit cells and generators do not guard on their own. The DAC's switch gate lines crossed the drivers' metal2 lines in the channel between the switch row and the cell row, so each driver slice now moves right until no rising line meets a gate line, and it moves in whole 0.46 um sites, because smaller steps left gaps between cells that broke the nsdm, psdm and hvtp spacing in KLayout. The series PMOS of the filtered sampling supply sat 0.375 um from the row cells' p-implant (0.38 um needed) and its capacitor 0.055 um from the buf_2's, so both were moved apart (psdm.1). In the comparator the integration nodes' via pads and the dummy ring's metal3 tie to VSS came within 1.34 um of a MIM (capm.11), so the pads moved up and the tie moved to metal4.

## Quadratic front end of the model

With the alert's pins added to the top level, the chain at tt read 595 at 0 C where it had read 596, and model_agreement rose from 0.42 C to 0.72 C, because the model gave 596 and 548 at 0 and 20 C against the chain's 595 and 549 (`make model-records` on the working tree after commit 828facb, extracted). The chain was right. On the model's own window and offset the block runs' vbuf lies at 595.76 codes at 0 C and 549.19 codes at 20 C. The model's quadratic core left residuals of about 30 uV (a quarter code) with alternating signs at 0, 20, 50 and 70 C, because the weak-inversion core bends with a third-order term. The core now has a cubic term (CORE_CUBIC, 2.79 nV/C3 at tt), its fit leaves 2.6 uV, and the model's codes equal the chain's at all four temperatures. The chain's own code at 0 C lies within a quarter code of a transition, where a change of the transient's time steps alone can move it by one.

## Logic power with the alert and averaging

The 14-bit sum, its count, the alert's runs and the registered outputs brought the logic from 33 to 58 flops, and the routed logic's share of the power from 0.43 uW to 0.78 uW (power bench at tt), because every flop without a gated clock takes the clock's power in every cycle. The total of 2.66 uW stays within the 3 uW row. Clock gating of the sum and the alert would save most of the increase but needs a kit clock-gate cell in the RTL, which the cosim and the model do not simulate, so it was not tried.

## Averaged reading at 35 C refused by the monitor's configuration

The deck of one averaged reading first set 35 C in its own control block and ran as a bench of signoff/elbtherm.toml at tt. signoff simulated it but refused its figures, because a deck that runs at one temperature must run at its corner's (25 C at tt), and a bench without a row cannot name another. The bench moved to a configuration of its own, benches/averaging.toml, whose one corner is tt at 1.8 V and 35 C, and the deck takes the corner's temperature.

## Chain captures without the alert's pins

Once the chain's post read ALERT, TRIP and HYST from every raw file, the model bench, which reads its chain runs through the same post, stopped after its transistor runs with "no trace v(alert)", because benches/model_chain.sp saved only the code pins. Its save and write lines now carry the same vectors as the chain deck's.

## Transition sweep of the model records below its offset

The records' vbuf sweep for the model's transitions started 8 codes below VREFN and ignored the fitted comparator offset of about -1.3 mV (10.5 codes), so it never crossed into code 1 and the records stopped with "does not cross into code 1". The sweep now starts 8 codes below VREFN plus the fitted offset.

## Failed CI run of the drawn converter not reproduced

The CI run of commit 828facb on the build machines failed (exit 2 after 1723 s), and its printed tail showed only the DAC and sensor configurations, both passing. A clean-clone `.ci/run` of the same commit here, with an empty HOME, passed every configuration. The only row found since that one changed code can fail is model_agreement, which the model's quadratic front end had left at 0.42 C against 0.5 C (see Quadratic front end of the model). With the cubic term the model's codes equal the chain's, so a single code that differs no longer fails that row. Whether this was the failing row there is not known.

## Codes that changed from one run of a commit to the next

Two clean-clone runs of `.ci/run` here gave different codes for the same files. The supply-step bench at tt read 536 in the first rippled conversion of one run and 540 in the other, so the supply_step row read 3 codes against 1 and CI failed. Earlier, the chain at ff had read 512 at 35 C and 1.98 V in one run against 472 in others. Both were the first conversion of a transient that followed another one in the same ngspice process. Three causes lay in the co-simulation harness that vlnggen built. Its shim kept the outputs that it last reported in a static table, which outlived the transient, and reported only changes. Its setup function freed the Verilator context on return while the model kept a pointer to it. The d_cosim model drives an output only where the reported value differs from its own output store, and in the public ngspice source of that model (read, not the installed build) the store is enlarged by realloc without being cleared, so a transient after the first starts from whatever the reused memory holds. Which of them moved the two codes was not isolated. The logic library is now linked with a shim of the project's own (rtl/cosim_shim.cpp). It keeps its state and the Verilator context in each instance, and it reports every output on the first two steps of each transient, first as resistive and then as strong. The second report differs from the store everywhere, so every output is driven from the start, and the bridges read the state alone. The harness test tests/cases/sar_cosim_rerun.sp runs three transients in one process. The first ends with sample and sample_top high, the second with every output but DONE and CODE_FINE opposite to its reset value, and each run is checked during its reset. With the vlnggen library the second run started with sample and sample_top low, and with the project's shim every run passes.
