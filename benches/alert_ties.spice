* alert settings of every deck that converts, tied through kit tie cells
* TRIP lies above every corner's 70 C code, so the two readings after a reset at 70 C
* raise ALERT. AVERAGE is low, so each reading is one conversion.
.subckt alert_ties VDD VSS TRIP9 TRIP8 TRIP7 TRIP6 TRIP5 TRIP4 TRIP3 TRIP2 TRIP1 TRIP0 HYST3 HYST2 HYST1 HYST0 AVERAGE
* TRIP = 800
xtie_trip9 VSS VSS VDD VDD TRIP9 trip9_low sky130_fd_sc_hd__conb_1
xtie_trip8 VSS VSS VDD VDD TRIP8 trip8_low sky130_fd_sc_hd__conb_1
xtie_trip7 VSS VSS VDD VDD trip7_high TRIP7 sky130_fd_sc_hd__conb_1
xtie_trip6 VSS VSS VDD VDD trip6_high TRIP6 sky130_fd_sc_hd__conb_1
xtie_trip5 VSS VSS VDD VDD TRIP5 trip5_low sky130_fd_sc_hd__conb_1
xtie_trip4 VSS VSS VDD VDD trip4_high TRIP4 sky130_fd_sc_hd__conb_1
xtie_trip3 VSS VSS VDD VDD trip3_high TRIP3 sky130_fd_sc_hd__conb_1
xtie_trip2 VSS VSS VDD VDD trip2_high TRIP2 sky130_fd_sc_hd__conb_1
xtie_trip1 VSS VSS VDD VDD trip1_high TRIP1 sky130_fd_sc_hd__conb_1
xtie_trip0 VSS VSS VDD VDD trip0_high TRIP0 sky130_fd_sc_hd__conb_1
* HYST = 4
xtie_hyst3 VSS VSS VDD VDD hyst3_high HYST3 sky130_fd_sc_hd__conb_1
xtie_hyst2 VSS VSS VDD VDD HYST2 hyst2_low sky130_fd_sc_hd__conb_1
xtie_hyst1 VSS VSS VDD VDD hyst1_high HYST1 sky130_fd_sc_hd__conb_1
xtie_hyst0 VSS VSS VDD VDD hyst0_high HYST0 sky130_fd_sc_hd__conb_1
xtie_average VSS VSS VDD VDD average_high AVERAGE sky130_fd_sc_hd__conb_1
.ends alert_ties
