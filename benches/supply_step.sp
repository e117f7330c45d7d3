elbtherm whole chain with VDD stepped inside the bit cycles and with a 1 MHz ripple on VDD
.include ../design/params.spice
.include ../design/elbtherm.spice
.include alert_ties.spice
.include transient.spice

* supply steps
* Conversions run back to back with START held high, the first from 3 to 15 periods and
* every next one 12 periods later. In the third conversion VDD goes 0.1 V inwards from the
* corner's supply a quarter cycle into B7 and back a quarter cycle into B3, with 100 ns edges,
* and at 1.8 V the fifth conversion takes the downward step. The second and fourth are the
* steady ones. The first follows the long tracking after reset, which can move a code that
* sits on a transition by one, so it is read only against the first conversion under ripple.
.param step_first={vdd < 1.79 ? 0.1 : (vdd > 1.81 ? -0.1 : 0.1)}
.param step_second={(vdd > 1.79 && vdd < 1.81) ? -0.1 : 0}
.param ripple=0
.param edge=100n
.param first_in={(27 + 4.25) * clock_period}
.param first_out={(27 + 8.25) * clock_period}
.param second_in={(51 + 4.25) * clock_period}
.param second_out={(51 + 8.25) * clock_period}
vdd vdd_stepped 0 pwl(0 {vdd}
+ {first_in} {vdd} {first_in+edge} {vdd+step_first} {first_out} {vdd+step_first} {first_out+edge} {vdd}
+ {second_in} {vdd} {second_in+edge} {vdd+step_second} {second_out} {vdd+step_second} {second_out+edge} {vdd})

* ripple, in series, from zero at the operating point
vripple vdd vdd_stepped sin(0 {ripple} 1meg 0 0 0)

* taps and bias
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

* clock, start and reset through kit inverters, start held high
vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 5n 5n {clock_period/2-5n} {clock_period})
vstart start_source 0 pwl(0 {vdd} {clock_period/4} {vdd} {clock_period/4+5n} 0)
vrst rst_source 0 pwl(0 {vdd} {0.25*clock_period} {vdd} {0.25*clock_period+5n} 0)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* trip level, hysteresis and mode
xties vdd 0 trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0 hyst3 hyst2 hyst1 hyst0 average alert_ties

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

.csparam both_ways={(vdd > 1.79 && vdd < 1.81) ? 1 : 0}

.control
set num_threads=1
save v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d)
* Each run stops half a cycle into B9 of the next conversion, with the array's sample
* switches open, as the chain's runs do.
let steps_stop = 41.5 * clock_period
if both_ways > 0.5
  let steps_stop = 65.5 * clock_period
end
let ripple_stop = 29.5 * clock_period

tran $&tran_step $&steps_stop 0 $&tran_max
write supply_step_steps.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d)

alterparam step_first=0
alterparam step_second=0
alterparam ripple=0.02
reset
tran $&tran_step $&ripple_stop 0 $&tran_max
write supply_step_ripple.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d)
.endc
