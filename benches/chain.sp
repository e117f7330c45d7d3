elbtherm whole chain over 0 20 35 50 70 C, codes from tracking and after a reset inside B9, with the alert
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

* clock, start and reset through kit inverters
* The clock rises on whole periods. Start and the reset release pass two flops each, so
* the first conversion runs from 3 to 15 periods with the array tracking vbuf before it.
* With second_reset at 5.25 the reset falls a quarter cycle into that conversion's B9 and
* lasts one cycle, and the two conversions after it end at 21 and 33 periods. At 100 it
* falls after the run.
.param second_reset=100
vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 5n 5n {clock_period/2-5n} {clock_period})
vstart start_source 0 pwl(0 {vdd} {clock_period/4} {vdd} {clock_period/4+5n} 0)
vrst rst_source 0 pwl(0 {vdd} {0.25*clock_period} {vdd} {0.25*clock_period+5n} 0
+ {second_reset*clock_period} 0 {second_reset*clock_period+5n} {vdd}
+ {(second_reset+1)*clock_period} {vdd} {(second_reset+1)*clock_period+5n} 0)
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

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d) v(alert) v(trip9) v(trip8) v(trip7) v(trip6) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(hyst3) v(hyst2) v(hyst1) v(hyst0)
* Each run ends half a cycle into the bit cycles of the next conversion, where the array's
* sample switches are open. The post checks that the array tracked before each first
* conversion.
let corner_vdd = vdd_level
let tracking_stop = 17.5 * clock_period
let reset_stop = 35.5 * clock_period

* one conversion from tracking
foreach temperature 0 20 35 50
  option temp=$temperature
  tran $&tran_step $&tracking_stop 0 $&tran_max
    write chain_{$temperature}c.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d) v(alert) v(trip9) v(trip8) v(trip7) v(trip6) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(hyst3) v(hyst2) v(hyst1) v(hyst0)
end

* 35 C on both ends of the supply range, read against the trim on the corner's own supply
alterparam vdd=1.62
reset
option temp=35
tran $&tran_step $&tracking_stop 0 $&tran_max
write chain_35c_low.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d) v(alert) v(trip9) v(trip8) v(trip7) v(trip6) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(hyst3) v(hyst2) v(hyst1) v(hyst0)

alterparam vdd=1.98
reset
option temp=35
tran $&tran_step $&tracking_stop 0 $&tran_max
write chain_35c_high.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d) v(alert) v(trip9) v(trip8) v(trip7) v(trip6) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(hyst3) v(hyst2) v(hyst1) v(hyst0)

* at 70 C, where the array settles slowest, two conversions after the reset inside B9
* This run goes last, because it stops in a later conversion whose trial bits depend on the
* code, and in that order the run after it once read a stuck comparator.
alterparam second_reset=5.25
alterparam vdd=$&corner_vdd
reset
option temp=70
tran $&tran_step $&reset_stop 0 $&tran_max
write chain_70c_reset.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.sample_d) v(alert) v(trip9) v(trip8) v(trip7) v(trip6) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(hyst3) v(hyst2) v(hyst1) v(hyst0)
.endc
