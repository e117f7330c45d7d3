Design review
=============

The plan was reviewed twice against the specification by readers who had no part in it. Each finding below held for the plan as written. The table gives the failing case, its severity, the change made and the bench or row that covers it now.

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
     - ``chain`` post (VALID low before the first DONE, high at each DONE); reset test in Icarus not built yet
   * - 7
     - The converter floors and a bench or model written with rounding disagrees on half the codes.
     - moderate
     - The logic floors, and the trim removes the half-code offset.
     - ``tests/cases/sar_cosim_smoke.sp`` (0.587 of the window gives 601); model row not built yet
   * - 8
     - Trim and readings shared one VDD, so an offset of the comparator that moves with the supply was never seen.
     - serious
     - The chain reads 35 C again at 1.62 V and 1.98 V against the trim taken on the corner's own supply, and those errors count in ``trim_error_c``. The case held (6.7 mV of kick-back at 1.62 V, 8.9 mV at 1.98 V), so the comparator's reference input now holds a sampled copy of the top plate. That departs from the plan and has not been reviewed.
     - ``chain`` bench, figures ``error_35c_low_c`` and ``error_35c_high_c``
   * - 9
     - A conversion started before the sensor has settled sets VALID on a reading far off the temperature.
     - moderate
     - RST_N must stay low until 2 ms after VDD, VSENS and IBIAS are all within range, and again after any of them drops out. The interface table states it, and the start-up row holds the settling to 2 ms.
     - row ``startup``; datasheet not built yet
   * - 10
     - START raised within a setup time of CLK, or RST_N released on a rising edge, could leave the state register split.
     - serious
     - START passes two flops and the reset release passes a two-flop synchroniser, so the state is a counter that only the synchronised start advances. A conversion starts on the third rising edge after START.
     - ``tests/cases/sar_cosim_smoke.sp``; slack rows of the routed logic not built yet
