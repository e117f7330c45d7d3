* transient settings of every bench that converts
* The top plate floats through the bit cycles and the latch resolves a few tens of uV,
* so the Newton tolerance is reltol=1e-5. At 1e-4 the charge on the floating plates drifts
* by a few hundred uV and decisions of up to about 200 uV come out inverted. xtrtol=70 keeps
* the truncation limit of the time step at a tenth of the usual one. KLU is about 15 %
* faster but fails the operating point at 70 C with this reltol, so Sparse stays.
* The latch integrates for about 0.6 us and then regenerates; with steps of up to 200 ns
* that regeneration falls into one or two steps, and at tt and 1.98 V the MSB of 35 C
* came out wrong on a 0.93 mV input (code 529 against 505). A 50 ns maximum step gives the
* same code as a 20 ns one at 1.8 V and 1.98 V for about 15 % more time than 200 ns.
.options reltol=1e-5 xtrtol=70
.csparam tran_step=200n
.csparam tran_max=50n
.csparam clock_period={clock_period}
