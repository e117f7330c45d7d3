elbtherm whole chain in averaging mode, one reading of 16 conversions from tracking at the corner's temperature
.include ../design/params.spice
.include ../design/elbtherm.spice
.include alert_ties.spice
.include transient.spice

* supplies, taps and bias
vdd vdd 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

* clock, start and reset through kit inverters, as in the chain bench
* The reading's conversions run from 3 + 12k to 15 + 12k periods, and DONE rises at 195.
vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 5n 5n {clock_period/2-5n} {clock_period})
vstart start_source 0 pwl(0 {vdd} {clock_period/4} {vdd} {clock_period/4+5n} 0)
vrst rst_source 0 pwl(0 {vdd} {0.25*clock_period} {vdd} {0.25*clock_period+5n} 0)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* trip level and hysteresis as in the chain bench, AVERAGE tied high
xties vdd 0 trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0 hyst3 hyst2 hyst1 hyst0 average_unused alert_ties
xtie_average 0 0 vdd vdd average average_low sky130_fd_sc_hd__conb_1

xdut vdd 0 vsens vrefp vrefn ibias clk start rst_n trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0 hyst3 hyst2 hyst1 hyst0 average code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 code_fine1 code_fine0 done valid alert elbtherm

* output loads
cload_code9 code9 0 10f
cload_code8 code8 0 10f
cload_code7 code7 0 10f
cload_code6 code6 0 10f
cload_code5 code5 0 10f
cload_code4 code4 0 10f
cload_code3 code3 0 10f
cload_code2 code2 0 10f
cload_code1 code1 0 10f
cload_code0 code0 0 10f
cload_code_fine1 code_fine1 0 10f
cload_code_fine0 code_fine0 0 10f
cload_done done 0 10f
cload_valid valid 0 10f
cload_alert alert 0 10f

.control
set num_threads=1
* each conversion's code is read from the DAC's bit lines in B0 and the comparator's decision at its end
save v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(code_fine1) v(code_fine0) v(average) v(xdut.xcore.sample_d) v(xdut.xcore.cmp_out) v(xdut.xcore.d9_d) v(xdut.xcore.d8_d) v(xdut.xcore.d7_d) v(xdut.xcore.d6_d) v(xdut.xcore.d5_d) v(xdut.xcore.d4_d) v(xdut.xcore.d3_d) v(xdut.xcore.d2_d) v(xdut.xcore.d1_d)
let average_stop = 197.5 * clock_period
tran $&tran_step $&average_stop 0 $&tran_max
write chain_average_35c.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(code_fine1) v(code_fine0) v(average) v(xdut.xcore.sample_d) v(xdut.xcore.cmp_out) v(xdut.xcore.d9_d) v(xdut.xcore.d8_d) v(xdut.xcore.d7_d) v(xdut.xcore.d6_d) v(xdut.xcore.d5_d) v(xdut.xcore.d4_d) v(xdut.xcore.d3_d) v(xdut.xcore.d2_d) v(xdut.xcore.d1_d)
.endc
