elbtherm whole chain, two conversions after a reset inside B9, at 0 20 35 50 70 C
.include ../design/params.spice
.include ../design/elbtherm.spice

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
* Start and the reset release pass two flops each, so the first conversion starts at
* 3 clock periods. The reset falls a quarter cycle into its B9 and lasts one cycle,
* and the two conversions after it end at 21 and 33 periods.
vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 5n 5n {clock_period/2-5n} {clock_period})
vstart start_source 0 pwl(0 {vdd} {clock_period/4} {vdd} {clock_period/4+5n} 0)
vrst rst_source 0 pwl(0 {vdd} {0.25*clock_period} {vdd} {0.25*clock_period+5n} 0
+ {5.25*clock_period} 0 {5.25*clock_period+5n} {vdd} {6.25*clock_period} {vdd} {6.25*clock_period+5n} 0)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

xdut vdd 0 vsens vrefp vrefn ibias clk start rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done valid elbtherm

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
cload_done done 0 10f
cload_valid valid 0 10f

* ngspice lowers trtol to 1 once XSPICE devices are present, which doubles the run time.
* The usual value is kept here for run time, although with the 200 ns step it is too
* coarse for the comparator's latch (see the design notes).
.options xtrtol=7

.control
set num_threads=1
save v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

foreach temperature 0 20 35 50 70
  option temp=$temperature
  tran 200n 287.5u
  write chain_{$temperature}c.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
end

* read 35 C on both ends of the supply range against the trim taken on the corner's own supply
alterparam vdd=1.62
reset
option temp=35
tran 200n 287.5u
write chain_35c_low.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

alterparam vdd=1.98
reset
option temp=35
tran 200n 287.5u
write chain_35c_high.raw v(vdd) v(done) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
