.subckt elbtherm VDD VSS VSENS VREFP VREFN IBIAS CLK START RST_N TRIP9 TRIP8 TRIP7 TRIP6 TRIP5 TRIP4 TRIP3 TRIP2 TRIP1 TRIP0 HYST3 HYST2 HYST1 HYST0 AVERAGE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CODE_FINE1 CODE_FINE0 DONE VALID ALERT
xcore VDD VDD VDD VDD VSS VSENS VREFP VREFN IBIAS CLK START RST_N TRIP9 TRIP8 TRIP7 TRIP6 TRIP5 TRIP4 TRIP3 TRIP2 TRIP1 TRIP0 HYST3 HYST2 HYST1 HYST0 AVERAGE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CODE_FINE1 CODE_FINE0 DONE VALID ALERT elbtherm_core
.ends elbtherm

* Every block has a supply port of its own, so that a testbench can read each block's current.
.subckt elbtherm_core VDD_BUFFER VDD_DAC VDD_COMPARATOR VDD_LOGIC VSS VSENS VREFP VREFN IBIAS CLK START RST_N TRIP9 TRIP8 TRIP7 TRIP6 TRIP5 TRIP4 TRIP3 TRIP2 TRIP1 TRIP0 HYST3 HYST2 HYST1 HYST0 AVERAGE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CODE_FINE1 CODE_FINE0 DONE VALID ALERT

* analog chain
xsensor VSENS VSS vctat elbtherm_sensor
xbuffer VDD_BUFFER VSS IBIAS vctat vbuf elbtherm_buffer
xdac VDD_DAC VSS vbuf VREFP VREFN top sample_d sample_top_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d top_on elbtherm_dac
xcomparator VDD_COMPARATOR VSS VREFN top cmp_clk_d top_on cmp_out elbtherm_comparator

* estimated wire loads of the routes to blocks not drawn yet, about 9 fF each
xwire_vbuf vbuf VSS VSS sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refn VREFN VSS VSS sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refp VREFP VSS VSS sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* logic inputs
xin_clk CLK VSS VSS VDD_LOGIC VDD_LOGIC clk_in sky130_fd_sc_hd__buf_1
xin_start START VSS VSS VDD_LOGIC VDD_LOGIC start_in sky130_fd_sc_hd__buf_1
xin_rst RST_N VSS VSS VDD_LOGIC VDD_LOGIC rst_in sky130_fd_sc_hd__buf_1
xin_cmp cmp_out VSS VSS VDD_LOGIC VDD_LOGIC cmp_in sky130_fd_sc_hd__buf_1
xin_trip9 TRIP9 VSS VSS VDD_LOGIC VDD_LOGIC trip9_in sky130_fd_sc_hd__buf_1
xin_trip8 TRIP8 VSS VSS VDD_LOGIC VDD_LOGIC trip8_in sky130_fd_sc_hd__buf_1
xin_trip7 TRIP7 VSS VSS VDD_LOGIC VDD_LOGIC trip7_in sky130_fd_sc_hd__buf_1
xin_trip6 TRIP6 VSS VSS VDD_LOGIC VDD_LOGIC trip6_in sky130_fd_sc_hd__buf_1
xin_trip5 TRIP5 VSS VSS VDD_LOGIC VDD_LOGIC trip5_in sky130_fd_sc_hd__buf_1
xin_trip4 TRIP4 VSS VSS VDD_LOGIC VDD_LOGIC trip4_in sky130_fd_sc_hd__buf_1
xin_trip3 TRIP3 VSS VSS VDD_LOGIC VDD_LOGIC trip3_in sky130_fd_sc_hd__buf_1
xin_trip2 TRIP2 VSS VSS VDD_LOGIC VDD_LOGIC trip2_in sky130_fd_sc_hd__buf_1
xin_trip1 TRIP1 VSS VSS VDD_LOGIC VDD_LOGIC trip1_in sky130_fd_sc_hd__buf_1
xin_trip0 TRIP0 VSS VSS VDD_LOGIC VDD_LOGIC trip0_in sky130_fd_sc_hd__buf_1
xin_hyst3 HYST3 VSS VSS VDD_LOGIC VDD_LOGIC hyst3_in sky130_fd_sc_hd__buf_1
xin_hyst2 HYST2 VSS VSS VDD_LOGIC VDD_LOGIC hyst2_in sky130_fd_sc_hd__buf_1
xin_hyst1 HYST1 VSS VSS VDD_LOGIC VDD_LOGIC hyst1_in sky130_fd_sc_hd__buf_1
xin_hyst0 HYST0 VSS VSS VDD_LOGIC VDD_LOGIC hyst0_in sky130_fd_sc_hd__buf_1
xin_average AVERAGE VSS VSS VDD_LOGIC VDD_LOGIC average_in sky130_fd_sc_hd__buf_1
abridge_in [clk_in rst_in start_in cmp_in trip9_in trip8_in trip7_in trip6_in trip5_in trip4_in trip3_in trip2_in trip1_in trip0_in hyst3_in hyst2_in hyst1_in hyst0_in average_in]
+ [clk_l rst_l start_l cmp_l trip9_l trip8_l trip7_l trip6_l trip5_l trip4_l trip3_l trip2_l trip1_l trip0_l hyst3_l hyst2_l hyst1_l hyst0_l average_l] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* SAR logic with the alert and averaging, Verilator model of rtl/sar_ctrl.sv
* Digital nodes end in _l, because SPICE names ignore case and clk would be the port CLK.
asar [average_l hyst3_l hyst2_l hyst1_l hyst0_l trip9_l trip8_l trip7_l trip6_l trip5_l trip4_l trip3_l trip2_l trip1_l trip0_l cmp_l start_l rst_l clk_l]
+ [sample_l sample_top_l cmp_clk_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l done_l valid_l fine1_l fine0_l alert_l] sar_ctrl
.model sar_ctrl d_cosim delay=2n simulation="$ROOT/build/cosim/sar_cosim.so"

* logic outputs through kit buffers
abridge_out [sample_l sample_top_l cmp_clk_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l done_l valid_l fine1_l fine0_l alert_l]
+ [sample_a sample_top_a cmp_clk_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a valid_a fine1_a fine0_a alert_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xout_sample sample_a VSS VSS VDD_LOGIC VDD_LOGIC sample_d sky130_fd_sc_hd__buf_2
xout_sample_top sample_top_a VSS VSS VDD_LOGIC VDD_LOGIC sample_top_d sky130_fd_sc_hd__buf_2
xout_cmp_clk cmp_clk_a VSS VSS VDD_LOGIC VDD_LOGIC cmp_clk_d sky130_fd_sc_hd__buf_2
xout_d9 d9_a VSS VSS VDD_LOGIC VDD_LOGIC d9_d sky130_fd_sc_hd__buf_2
xout_d8 d8_a VSS VSS VDD_LOGIC VDD_LOGIC d8_d sky130_fd_sc_hd__buf_2
xout_d7 d7_a VSS VSS VDD_LOGIC VDD_LOGIC d7_d sky130_fd_sc_hd__buf_2
xout_d6 d6_a VSS VSS VDD_LOGIC VDD_LOGIC d6_d sky130_fd_sc_hd__buf_2
xout_d5 d5_a VSS VSS VDD_LOGIC VDD_LOGIC d5_d sky130_fd_sc_hd__buf_2
xout_d4 d4_a VSS VSS VDD_LOGIC VDD_LOGIC d4_d sky130_fd_sc_hd__buf_2
xout_d3 d3_a VSS VSS VDD_LOGIC VDD_LOGIC d3_d sky130_fd_sc_hd__buf_2
xout_d2 d2_a VSS VSS VDD_LOGIC VDD_LOGIC d2_d sky130_fd_sc_hd__buf_2
xout_d1 d1_a VSS VSS VDD_LOGIC VDD_LOGIC d1_d sky130_fd_sc_hd__buf_2
xout_d0 d0_a VSS VSS VDD_LOGIC VDD_LOGIC d0_d sky130_fd_sc_hd__buf_2
xout_c9 c9_a VSS VSS VDD_LOGIC VDD_LOGIC CODE9 sky130_fd_sc_hd__buf_2
xout_c8 c8_a VSS VSS VDD_LOGIC VDD_LOGIC CODE8 sky130_fd_sc_hd__buf_2
xout_c7 c7_a VSS VSS VDD_LOGIC VDD_LOGIC CODE7 sky130_fd_sc_hd__buf_2
xout_c6 c6_a VSS VSS VDD_LOGIC VDD_LOGIC CODE6 sky130_fd_sc_hd__buf_2
xout_c5 c5_a VSS VSS VDD_LOGIC VDD_LOGIC CODE5 sky130_fd_sc_hd__buf_2
xout_c4 c4_a VSS VSS VDD_LOGIC VDD_LOGIC CODE4 sky130_fd_sc_hd__buf_2
xout_c3 c3_a VSS VSS VDD_LOGIC VDD_LOGIC CODE3 sky130_fd_sc_hd__buf_2
xout_c2 c2_a VSS VSS VDD_LOGIC VDD_LOGIC CODE2 sky130_fd_sc_hd__buf_2
xout_c1 c1_a VSS VSS VDD_LOGIC VDD_LOGIC CODE1 sky130_fd_sc_hd__buf_2
xout_c0 c0_a VSS VSS VDD_LOGIC VDD_LOGIC CODE0 sky130_fd_sc_hd__buf_2
xout_done done_a VSS VSS VDD_LOGIC VDD_LOGIC DONE sky130_fd_sc_hd__buf_2
xout_valid valid_a VSS VSS VDD_LOGIC VDD_LOGIC VALID sky130_fd_sc_hd__buf_2
xout_fine1 fine1_a VSS VSS VDD_LOGIC VDD_LOGIC CODE_FINE1 sky130_fd_sc_hd__buf_2
xout_fine0 fine0_a VSS VSS VDD_LOGIC VDD_LOGIC CODE_FINE0 sky130_fd_sc_hd__buf_2
xout_alert alert_a VSS VSS VDD_LOGIC VDD_LOGIC ALERT sky130_fd_sc_hd__buf_2
.ends elbtherm_core
