elbtherm buffer loop gain with the array sampling and with it released
.include ../design/params.spice
.param sampling=1

vdd vdd 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg
vsample sample 0 {sampling*vdd}

* The follower's feedback is a wire inside the cell, so the loop gain is
* taken from its closed-loop gain h as h/(1-h).
xsensor vsens 0 vctat elbtherm_sensor
vprobe vctat vin dc 0 ac 1
xbuffer vdd 0 ibias vin vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top sample sample 0 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

.control
set num_threads=1

ac dec 40 10 1g
let loop = v(vbuf) / (v(vin) - v(vbuf))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
print phase_margin_deg unity_hz dc_gain_db

alterparam sampling=0
reset
ac dec 40 10 1g
let loop = v(vbuf) / (v(vin) - v(vbuf))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
print phase_margin_deg unity_hz dc_gain_db
.endc
