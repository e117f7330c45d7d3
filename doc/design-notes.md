# Design notes

Failures met while building the monitor, with their cause and fix.

## Equal-length core rises with temperature

A diode-connected PMOS on a diode-connected NMOS of equal length rose with temperature at every corner for all 72 pairs of flavour, length (1 to 8 um) and finger ratio (8:1 to 1:4) in the bare-core sweep (`make sensor-candidates`). The PMOS threshold falls faster with temperature than the NMOS one, and the log term of a finger ratio is too weak to turn the slope. The core now uses a short wide nfet_01v8 (0.25 um, 48 fingers) under a long pfet_01v8_lvt (20 um, one finger), which falls by 0.59 mV/C at tt and 0.43 mV/C at sf. The sweep and the choice are in the sensor note.

## Bow of the chosen core

The chosen core is not straight. At tt its midpoint lies 2.3 mV above the line through its 0 and 70 C levels at 35 C, so a two-point trim reads 3.9 C low there (`signoff sim signoff/elbtherm.toml window --corner tt --samples 0`, schematic: vbuf 0.35318 V at 0 C, 0.33493 V at 35 C, 0.31211 V at 70 C). The upper device runs in strong inversion, so the core current rises about sixfold from 0 to 70 C, and the gate voltage of the weak-inversion lower device follows the logarithm of that current. Every falling candidate in the sweep that keeps vctat above 0.25 V bows by 3.7 to 4.1 C. No fix is in place yet. The rows of trimmed error stand in signoff/pending with their figures.

## Metal capacitor models of the kit do not load

The wire loads were first written with the kit's metal capacitor models (mcm1f, mcm2f). In the combined model library that signoff loads, these models refer to parameters (cm1f, cm1fsw and so on) that no file of that library defines, so ngspice stopped with "Undefined parameter [cm1f]". The estimated wire loads are now kit vpp capacitors (sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield, about 9 fF) on vctat, vbuf and both taps. They do not follow the cap corner.

## Digital node names that equal port names

The first chain run never converted. Inside the top level the logic's digital nodes were named clk, start, rst_n, done and valid, which SPICE, ignoring case, took to be the ports CLK, START, RST_N, DONE and VALID. The bridges then drove the pins. Every digital node inside the top level now ends in _l.

## Sweep settings that differed from signoff's

The first candidate sweep ran ngspice without `ngbehavior=hsa`, which signoff sets, and gave the chosen core a slope of -0.606 mV/C at tt where signoff's own run gives -0.587 mV/C. The sweep tool now writes signoff's start-up settings next to its decks.

## Logic model silent after the first transient

In the chain deck every transient after the first showed no conversion at all: DONE, VALID and CODE stayed at 0. The deck freed its vectors with `destroy all` between temperatures, and after that ngspice no longer evaluated the d_cosim instance in the next transient (the same happens in tests/cases/sar_cosim_smoke.sp with a second run after `destroy all`). The deck now keeps its vectors, which are few because it saves only the outputs.

## Run time of the chain

With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1, which doubled the number of time points of the chain (1616 against 743 in the first 60 us at tt). The chain and power decks set `.options xtrtol=7` and run with a 200 ns step so that the chain fits its run time. Block runs of the comparator later showed that these settings are too coarse for a latch that regenerates in about 1 ns: with 200 ns steps its decisions up to about 1 mV come out inverted, and xtrtol=7 makes this worse. A 20 ns maximum step with trtol left at 1 decided correctly to about 0.1 mV, but took about 6.5 minutes for one 287 us transient, so the seven transients of one corner would not fit. The chain figures below therefore do not yet measure the comparator, and the bench's step control and run time remain open.

## Comparator decisions that do not repeat

In the whole chain (`signoff run signoff/elbtherm.toml`, schematic) the two conversions that follow the reset inside B9 gave different codes at one temperature at every corner, for example 547 and 544 at tt and 20 C and 475 and 541 at ff and 50 C, so the chain post stops. A run at tt and 35 C that saved the analog nodes shows vbuf at 0.33493 V and the top plate at VREFN at the end of each sampling phase, the same to the last digit for both conversions. The difference therefore arises during the bit cycles and not in sampling. Two causes were found. The first version of the comparator kicked the floating top plate by 6.7 mV at 1.62 V and 8.9 mV at 1.98 V while the tap recovered in nanoseconds, its tail was never reset, so each decision remembered the one before, and its weak SR latch could rest at 1.6 V. The cell now holds its reference input on a sampled copy of the top plate (1025 units and the same wire load and switch), resets its tail while CLK is low and drives OUT from kit NAND gates. In block runs with a 2 ns step it decides to about 3 uV, with an offset change under 6 uV from 1.62 to 1.98 V. The second cause is the chain deck's time step, described above. With a 20 ns step the chain gave 506 and 506 at tt and 35 C on 1.62, 1.8 and 1.98 V. The copied reference costs a second 6.3 pF array, about 13% more energy per decision and 25.7 uV of kT/C noise, and it departs from the plan, which had rejected a sampled reference for that noise.

## Buffer gain with a plain mirror

With a plain NMOS mirror the follower's open-loop gain stopped near 41 dB at VOUT = 0.25 V, whatever the mirror length (L = 8 um and 16 um gave the same), because a single device keeps about 20 nS of output conductance there in these models. The mirror is now a self-cascode (nfet_01v8_lvt 12/2 over nfet_01v8 12/12), which gives 47.1 to 48.8 dB over the corners in the block runs and 50 dB loop gain at tt in the loop bench.

## Kit delay cell that fails at ss

The DAC's break-before-make chains were first tried with sky130_fd_sc_hd__dlygate4sd3_1, whose pfet_01v8_hvt stops ngspice with a model-parameter check at ss (0 and 70 C) and voids the run. The chains use clkdlybuf4s50_1, which runs at every corner.

## MIM unit below the layout generator's minimum

The DAC unit is 1.6 um by 1.6 um, which the drawing rules allow (1 um), but Magic's MIM generator stops at 2 um. The array and the comparator's copy of it will have to be drawn by hand or the unit raised to 2 um (9.2 fF, a 9.5 pF array), which changes settling, noise and power. This is open until the layout is drawn.
