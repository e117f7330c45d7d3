elbtherm model bench, one trial decision of the converter after tracking, sensor to comparator
* The model command puts the kit, the cells, the window taps and the transient settings ahead
* of this body, with trial_temp, vsens_nudge and bit9 to bit0 for the run. The sensor's own
* tap is nudged by vsens_nudge to move vbuf, so that no ideal source drives the buffer.

* supplies, taps and bias
vdd vdd 0 {vdd}
vsens vsens 0 {vsens+vsens_nudge}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

* analog path of the top level
xsensor vsens 0 vctat elbtherm_sensor
xbuffer vdd 0 ibias vctat vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top sample sample_top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 top_on elbtherm_dac
xcomparator vdd 0 vrefn top cmp_clk top_on cmp_out elbtherm_comparator
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refn vrefn 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refp vrefp 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* comparator output into the logic's input buffer and bridge
* The bridge also makes ngspice lower trtol as it does in the chain.
xin_cmp cmp_out 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1
abridge_cmp [cmp_in] [cmp_l] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic drives through the top level's kit buffers, with the bridges' 1 ns edges
* The array tracks until sample_end, as in S1 and S2, and the comparator decides in the
* second half of the next period. The trial code is static, since the array's drivers keep
* every bottom plate on vbuf until the sample signal has passed its break-before-make chain.
.param sample_end=2u
.param decide_start={sample_end+clock_period/2}
vsample sample_a 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end+1n} 0)
vcmp_clk cmp_clk_a 0 pwl(0 0 {decide_start} 0 {decide_start+1n} {vdd})
xout_sample sample_a 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xout_sample_top sample_a 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
xout_cmp_clk cmp_clk_a 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
vbit9 d9_a 0 {bit9*vdd}
vbit8 d8_a 0 {bit8*vdd}
vbit7 d7_a 0 {bit7*vdd}
vbit6 d6_a 0 {bit6*vdd}
vbit5 d5_a 0 {bit5*vdd}
vbit4 d4_a 0 {bit4*vdd}
vbit3 d3_a 0 {bit3*vdd}
vbit2 d2_a 0 {bit2*vdd}
vbit1 d1_a 0 {bit1*vdd}
vbit0 d0_a 0 {bit0*vdd}
xout_d9 d9_a 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xout_d8 d8_a 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xout_d7 d7_a 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xout_d6 d6_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xout_d5 d5_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xout_d4 d4_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xout_d3 d3_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xout_d2 d2_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xout_d1 d1_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xout_d0 d0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

.csparam trial_temp={trial_temp}
.csparam before_sample={sample_end-10n}
.csparam decision={sample_end+clock_period-20n}
.csparam trial_stop={sample_end+clock_period}

.control
set num_threads=1
set numdgt=10
save v(vbuf) v(cmp_out)
option temp=$&trial_temp
tran $&tran_step $&trial_stop 0 $&tran_max
meas tran trial_vbuf find v(vbuf) at=$&before_sample
meas tran trial_out find v(cmp_out) at=$&decision
print trial_vbuf trial_out
.endc
