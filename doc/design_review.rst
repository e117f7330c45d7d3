Design review
=============

The plan was reviewed against the specification by readers who had no part in it, and so were the first built state of the monitor, the revised plan, and the model, logic benches and flow. The tables follow the reviews' own numbering; P1 to P3 are three further findings on the first plan and P4 one on the datasheet of the drawn monitor, which the reviews do not number. Each finding below held for the plan or the build as it then stood. The table gives the failing case, its severity, the change made or planned and the bench or row that covers it now.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Equal long devices give a rising midpoint, because the PMOS threshold falls faster with temperature than the NMOS one. A finger ratio cannot outweigh it at a usable level.
     - serious
     - Flavours, lengths and ratio were chosen from a bare-core sweep at all five corners. Only a short wide nfet_01v8 under a long pfet_01v8_lvt falls with vctat above 0.25 V. Its bow after the two-point trim is about 3.9 C at 35 C and remains open (see the design notes).
     - ``sensor`` bench at every corner in the test command; rows ``converts``, ``trim_error``
   * - 2
     - The window did not hold its own spread of level, slope, mismatch and comparator offset with 10% to spare at each edge.
     - serious
     - Fingers 4 um wide, window set from the measured corner levels of vbuf at 0 and 70 C. The chosen core spreads more than planned, which costs resolution at sf and ss.
     - rows ``window_top``, ``window_bottom``, ``resolution``
   * - 3
     - The noise budget did not add up once the follower's and a dummy array's noise were counted.
     - serious
     - No dummy array, C_DAC about 6 pF, trim points averaged in production. The sampled noise of sensor, buffer and top-plate switch is estimated by ``.noise``.
     - ``noise`` bench in the test command (figures ending in ``_est``)
   * - 4
     - Sampling did not settle from a full-window step after a reset, so the first code after reset read up to 1.8 C off.
     - serious
     - Top plate opens first so sampling lasts nearly two cycles, tail current 500 nA, sample has priority in reset and idle.
     - ``chain`` bench, whose reset falls inside B9 and whose post fails when the two codes at one temperature differ by more than one
   * - 5
     - Start-up from ff at 70 C to ss at 0 C took about 2.1 ms with the core current of the plan.
     - serious
     - Core current at least 0.5 nA at ss and sf at 0 C (the chosen core passes 8.5 nA), C_F 4.2 pF.
     - row ``startup``, both supply orders at 0 and 70 C
   * - 6
     - Reset holds CODE at 0, which reads as over-temperature, and nothing marked it as invalid.
     - moderate
     - VALID output, set by the first DONE after reset and cleared by reset.
     - ``chain`` post (VALID low before the first DONE, high at each DONE); rows ``logic_bench``, ``logic_reset``
   * - 7
     - The converter floors and a bench or model written with rounding disagrees on half the codes.
     - moderate
     - The logic floors, and the trim removes the half-code offset.
     - ``tests/cases/sar_cosim_smoke.sp`` (0.587 of the window gives 601); rows ``logic_codes``, ``model_agreement``, ``model_codes``
   * - P1
     - Trim and readings shared one VDD, so an offset of the comparator that moves with the supply was never seen.
     - serious
     - The chain reads 35 C again at 1.62 V and 1.98 V against the trim taken on the corner's own supply, and those errors count in ``trim_error_c``. The case held (6.7 mV of kick-back at 1.62 V, 8.9 mV at 1.98 V), so the comparator's reference input now holds a sampled copy of the top plate. That departs from the plan and has not been reviewed.
     - ``chain`` bench, figures ``error_35c_low_c`` and ``error_35c_high_c``
   * - P2
     - A conversion started before the sensor has settled sets VALID on a reading far off the temperature.
     - moderate
     - RST_N must stay low until 2 ms after VDD, VSENS and IBIAS are all within range, and again after any of them drops out. The interface table states it, and the start-up row holds the settling to 2 ms.
     - row ``startup``; the datasheet's start-up and reset rules
   * - P3
     - START raised within a setup time of CLK, or RST_N released on a rising edge, could leave the state register split.
     - serious
     - START passes two flops and the reset release passes a two-flop synchroniser, so the state is a counter that only the synchronised start advances. A conversion starts on the third rising edge after START.
     - ``tests/cases/sar_cosim_smoke.sp``; START 1 ns before and after an edge in the logic bench; rows ``logic_setup_slack``, ``logic_hold_slack``

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8
     - The core bows by 3.9 C: its upper PMOS runs about 0.3 V above threshold, so the core current rises sixfold from 0 to 70 C.
     - serious
     - New core with both devices in weak inversion (nfet_01v8 1536/0.5 in 48 um fingers under pfet_01v8 64/16), chosen from a bare-core sweep that writes every finger as the extracted device it becomes. The plan's 0.3 C and 1.0 C of bare-core bow are not met everywhere (0.46 C at tt and 0.83 C at ss on the extracted cell) and its 0.15 V level is not met (0.09 V at sf and 70 C), because no candidate that starts within 2 ms does better (see the sensor description).
     - ``sensor`` bench at every corner (bare-core error, gm/ID of both devices); rows ``trim_error_typical``, ``trim_error``, ``trim_error_mismatch`` on the extracted sensor and buffer
   * - 9
     - The chain's decisions were numerically wrong: the two codes after the reset differed by 3 to 5 codes at tt and by 66 at ff.
     - serious
     - reltol=1e-5 for the floating plates, steps of at most 50 ns for the latch, and each transient ended where the logic model reports its outputs again (see the design notes). At tt the two codes after the reset at 70 C are 398 and 398.
     - row ``comparator_decision`` (a quarter code at every corner on 1.62, 1.8 and 1.98 V); rows ``converts_typical``, ``converts``; the chain post's check of the two codes
   * - 10
     - The comparator's sampled reference departed from the plan without review.
     - moderate
     - Accepted at the review. The noise bench estimates the comparator's own input noise and the reference copy's kT/C (26.2 uV and 25.1 uV at tt).
     - ``noise`` bench (``comparator_noise_uv_est``, ``reference_ktc_uv_est``); ``comparator`` bench (trip point over supply)
   * - 11
     - The buffer is seven transistors: its self-cascode mirror stacks two devices under an output that must follow the core down to 0.15 V.
     - moderate
     - Plain five-transistor OTA (pfet_01v8 input pair in its own well, nfet_01v8 mirror, 1:5 tail). Its share of the bow is 0.08 to 0.32 C, above the plan's 0.1 C where the core sits lowest, with the opposite sign to the core's bow; the locked rows hold with it (see the design notes).
     - rows ``buffer_stability``, ``output_sigma``, and the drawn buffer's ``stability``; ``buffer_bow_35c_c`` from the spread and window benches
   * - 12
     - The sampled noise of sensor, buffer and top-plate switch (63 uV at tt, 70 uV at ff) exceeds its 54 uV share.
     - moderate
     - The noise bench prints the total of one reading and checks the core against 2qI. The new core's node carries about 4 pF with 1 pF of filter, and one reading comes to 70.8 uV at tt, which at its slope of 0.29 mV/C is 0.24 C rms, more than the plan's 0.5 C at 3 sigma (see the design notes).
     - ``noise`` bench in the test command (``reading_noise_uv_est``, ``reading_noise_c_est``)
   * - 13
     - The window left no margin for resolution (0.49 C per code at sf, margins 10.6 % and 10.2 %).
     - moderate
     - Window set again from the new core at sf and fs: VREFN 75.1 mV, VREFP 200.1 mV.
     - rows ``resolution``, ``window_top``, ``window_bottom``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - A narrow sensor PMOS breaks the output-sigma row (9.0 mV of threshold sigma for 0.84/0.5).
     - serious
     - Sensor fingers of 4 um (upper) and 48 um (lower). The sweep prints the VGS sigma of both devices, and the spread bench gives the output sigma with the buffer.
     - row ``output_sigma``
   * - 15
     - A fixed slope target fails the resolution row once the window follows the spread.
     - serious
     - Window of 125 mV from the frozen spread of vbuf at sf and fs, within 0.9 x 512 x the smallest corner slope.
     - rows ``resolution``, ``window_top``, ``window_bottom``
   * - 16
     - The gate capacitance of a large thick-oxide core slows start-up beyond 2 ms.
     - serious
     - Start-up taken from a transient of each shortlisted candidate with its own capacitance. No thick-oxide candidate starts within 2 ms, and the chosen thin-oxide core settles in about 1.0 ms at ss and 0 C.
     - row ``startup``; row ``startup`` of the drawn sensor (``sensor_startup`` bench)
   * - 17
     - The typical error table summed to 1.60 C against 1.5 C.
     - moderate
     - Curvature 0.40 C (core 0.30 C, buffer 0.10 C), quantization 0.35 C in the plan. The built core and buffer exceed the curvature share at some corners, and with the noise of one reading the typical budget comes to 1.86 C (1.32 C with a 16-conversion average), but the noiseless chain rows hold.
     - chain rows; ``make budget`` (elbtherm.budget), table in the datasheet
   * - 18
     - A fine step everywhere does not fit the chain in CI: over 30 minutes for one corner.
     - serious
     - Two conversions after the reset only at 70 C, one from tracking elsewhere, every transient stopped half a cycle into the next conversion, steps of at most 50 ns with reltol=1e-5 (see the design notes). The comparator bench prints its wall time per simulated microsecond. One corner of the chain takes about 3 minutes on one core, and the whole of ``.ci/run`` with the drawn cells and the planted faults took 14 min 10 s on 8 cores.
     - ``comparator`` bench (``seconds_per_us``) under row ``comparator_decision``; rows ``converts_typical``, ``converts``; CI time

Review of the model, the logic's benches and the flow
-----------------------------------------------------

The real-number model, its bench, the logic's testbenches and the OpenROAD flow were read by one reviewer who had no part in them, against the specification, the plan and the locked rows. The reviewer ran the logic and flow benches, mutants of the SAR logic and variants of the model's parameters in Icarus, and OpenROAD on the routed database at five Liberty views. Each finding was checked before the change was made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The model's agreement row passed with wrong parameters: the trim at 0 and 70 C cancels every offset and gain, so a buffer offset of -20 mV (164 codes away), a comparator offset ten times too large or of the wrong sign, a doubled core slope and a model without curvature all read within 0.5 C of the transistors at 20 and 50 C.
     - serious
     - Two project rows beside the locked one: the model's codes within one of the chain's at 0, 20, 50 and 70 C, and the model's vbuf within half a code (61 uV) of the block runs from 0 to 70 C, so that offset, slope and curvature are each held to the transistors.
     - rows ``model_agreement``, ``model_codes``, ``model_fit``
   * - 20
     - The logic bench never checked ``sample``, nor ``sample_top`` inside a conversion, and the model's array followed ``sample_top`` alone with vbuf still during the bit cycles. Mutants that clamp the top plate through B9, sample for one cycle, invert ``sample`` or hold it high all passed.
     - moderate
     - The bench checks both sampling signals and ``cmp_clk`` against the conversion's cycles, moves vbuf once the top plate has opened, and the model's array fails a decision taken while the bottom plates are still on vbuf. One-cycle sampling is a planted fault.
     - row ``logic_bench``; fault ``sar_short_sampling``
   * - 21
     - The model's window and offset come from two trip levels taken at 0 and 70 C, so the offset's drift of about 22 uV over temperature and the termination unit's 1024/1025 scaling land in the fitted VREFP (199.84 mV against the 200.1 mV tap) and in an offset of 351 uV, larger than either measured trip.
     - minor
     - Kept. The fitted VREFP and offset are the converter's effective window and offset over 0 to 70 C, which is what the trimmed reading depends on, and the model's 35 C code equals the chain's without being fitted there. The datasheet names them so. A drift that made the fitted window implausible stops the bench with a message, which is a failure and not a pass.
     - bench figures ``trip_offset_0c_uv``, ``trip_offset_70c_uv``; row ``model_codes``
   * - 22
     - The flow's slow view, ss at 1.60 V and 100 C, is not the slow bound at 1.6 V: ss at -40 C gave 0.26 ns less setup slack and 0.09 ns of hold slack on a removal check of the reset synchroniser, against the 0.13 ns that the bench printed.
     - minor
     - The slow view is now ss at 1.60 V and -40 C, for the flow's repair and for the bench. There is no 1.98 V view, so the 5 % early derate on the 1.95 V view stands for the top of the supply range.
     - rows ``logic_setup_slack``, ``logic_hold_slack``
   * - 23
     - The model bench's time limit was 30 minutes against the 6 minutes of the plan, so a fivefold slowdown would still pass.
     - minor
     - The limit is 10 minutes. The bench took 2 min 45 s on a quiet machine and 4 min 4 s under load.
     - the model bench's time limit; CI time

The reviewer found no fault in the SAR sequences (START 1 ns before and after an edge, resets in B9, in B4 for half a cycle and with DONE high, back-to-back conversions, DONE and VALID, codes at both ends), in the runner's handling of a cut run, in the model bench's isolation from other benches, in the cmp input constraint and the asynchronous inputs' false hold paths, in the setup slack against the flow's own final report, or in the power figure's corner, activity and scope.

Review of the built monitor
---------------------------

The monitor with every row met and the sensor and buffer drawn was read as at a design review, with the whole CI run on a clean clone and a chain deck of the reviewer's own that ran sequences and temperatures which no bench uses. Findings 28, 29 and 31 concern the thermal alert and the averaging mode, which were built after the DAC and the comparator were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - VDD fell by 0.1 V inside B7 at 35 C. The top plate and the comparator's reference copy both rose by about 4 mV, but the copy was sampled again from VREFN at the next low phase of the comparator clock while the floating top plate kept its share, so that conversion read 511 against 506 at tt and 563 against 546 at ss.
     - serious
     - The copy's switch is driven from the DAC's top-plate driver net (TOP_ON), so the copy is held from the end of sampling through B0 and floats as the top plate does. The drawn copy uses the array's own MIM unit in the same grid and metal4 mesh, and its node carries 6.95 pF against the top plate's 6.91 pF.
     - bench ``supply_step`` and row ``supply_step`` at every corner
   * - 25
     - vctat follows VSENS with a gain of about 0.42, so 1 mV of VSENS moves the reading by about 1.45 C, and 0.1 % of drift of the whole ladder by about 0.85 C. Neither was stated.
     - moderate
     - The sensor bench prints both sensitivities at its corner (``vsens_sensitivity_c_per_mv``, ``ladder_sensitivity_c``), and the datasheet states them with what the trim removes.
     - ``sensor`` bench at every corner in the test command; datasheet
   * - 26
     - The schematic array writes each bit as one MIM with m copies, which share one mismatch draw, so its DNL at code 512 spread by 1.65 LSB (sigma) over 40 seeds.
     - moderate
     - The array is drawn with every unit a device of its own, and its linearity is read from the extracted array, each bit's capacitance at the top plate. Over 40 seeds its largest DNL at codes 128, 256, 512 and 768 is at most 0.39 LSB.
     - bench ``dac_bits`` and row ``dnl`` in the DAC's configuration
   * - 27
     - The comparator fault reran the monitor's comparator bench at 15 corner and supply pairs, 726 s of CI against 590 s for every row together.
     - moderate
     - The fault moved to the drawn comparator's configuration, where it reruns the short band bench (the comparator alone, with its INN on a capacitor of the top plate's measured value).
     - row ``comparator_band``; CI time in the README
   * - 28
     - A model noise term of 70.8 uV rms gives 0.31 C rms on a trimmed reading at 20 C, so the 0.5 C agreement with the noiseless chain would be only 1.6 sigma, and a fixed seed flips the result whenever the order of draws changes.
     - serious
     - The model's noise term (one Gaussian draw each time the top plate opens) has an amplitude that is zero unless given. The model bench never gives one, and the records take it from the noise bench at tt. A test runs the model with the amplitude at zero against codes taken before the term existed.
     - rows ``model_agreement``, ``model_codes``, ``model_fit``; tests of the model
   * - 29
     - The budgets used the planned slope. At the built 0.29 mV/C single readings sum to 1.86 C at tt, and averaged readings with trim points that carry their own noise to 1.46 C, 0.04 C inside the typical limit.
     - moderate
     - The mean is kept to a quarter code (CODE_FINE), and ``make budget`` prints both modes at every corner at the built slope, with quarter-code quantization and the trim points' own noise in averaging mode. At tt the averaged total is 1.13 C against 1.5 C, and the single-reading total 1.84 C.
     - ``make budget``; model records in averaging mode; datasheet
   * - 30
     - A 0.1 V step from 1.62 V down or from 1.98 V up leaves the supply range. Stepped inwards inside B7 and back inside B3, the conversion still moved by +14, -10, 0, -16 and -12 codes at tt, ss, ff, sf and fs.
     - moderate
     - The supply-step bench steps inwards from each corner's own supply (1.62 to 1.72 V, 1.98 to 1.88 V, 1.8 V both ways) at the corner's own temperature, and the held copy of finding 24 makes the step common-mode.
     - row ``supply_step``
   * - 31
     - A reset during conversion 9 of a mean would give a first DONE 7 conversions later that mixes old and new conversions and sets VALID, an accumulator without a reset leaves X on CODE in Icarus, and a policy pulsing START for single readings would never complete 16 conversions.
     - moderate
     - Reset and every rising START clear the conversion count, the sum and the alert's two-reading runs, a rising START begins a fresh reading from any cycle, and a begun reading runs all its conversions even if START falls.
     - row ``logic_bench`` (reset in conversions 9 and 16 of a mean, one-cycle START pulses in both modes, a rising START inside a mean) and ``logic_reset`` (count, sum and the new outputs free of unknowns)
   * - 32
     - A 1 MHz sine of 20 mV on VDD moved the code by up to 6 codes (sf), and by 3 to 4 codes at tt with the copy held. The ripple reached both gates of the pair through their gate-body capacitance, and left the top plate through the DAC's taps but the copy straight to VSS, so it became differential. The gates of the sampling switches added their own share on the bottom plates while sampling.
     - serious
     - The pair's bodies sit in a well of their own fed from VDD through two long PMOS devices with a PMOS capacitor of about 2 pF in the same well, a low-pass near 50 kHz. The driver of the sampling switches runs from a supply filtered the same way.
     - row ``supply_step`` at every corner
   * - P4
     - With VSENS through 10 kOhm, a 1 MHz ripple of 20 mV amplitude moved the reading by more than one code at ff and fs.
     - moderate
     - The datasheet bounds the ripple for a low-impedance VSENS source.
     - datasheet
