elbtherm drawn buffer loop gain with the array sampling and with it released
.include ../design/params.spice
.param sampling=1

vdd vdd 0 {vdd}
ibias ibias 0 100n
rbias ibias 0 50meg
vsample sample 0 {sampling*vdd}
vhold hold 0 {(1-sampling)*vdd}
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k

* core at its level, with about its output resistance and its own MIM
vcore core 0 0.15
rcore core vctat 5meg
xcore_cap vctat 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 m=2

* The follower's feedback is a wire inside the cell, so the loop gain is
* taken from its closed-loop gain h as h/(1-h).
vprobe vctat vin dc 0 ac 1
xbuffer vdd 0 ibias vin vbuf elbtherm_buffer

* array as load: the DAC's units and switches, each bit on the buffer while
* sampling and on VREFN once released
.subckt array_bit vbuf top vrefn sample hold units=1 w=0.42 nf=1
xunits top bottom sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF={units} m={units}
xsample bottom sample vbuf 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
xrefn bottom hold vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends

xbit9 vbuf top vrefn sample hold array_bit units=512 w=16 nf=4
xbit8 vbuf top vrefn sample hold array_bit units=256 w=8 nf=2
xbit7 vbuf top vrefn sample hold array_bit units=128 w=4
xbit6 vbuf top vrefn sample hold array_bit units=64 w=2
xbit5 vbuf top vrefn sample hold array_bit units=32 w=1
xbit4 vbuf top vrefn sample hold array_bit units=16 w=0.5
xbit3 vbuf top vrefn sample hold array_bit units=8
xbit2 vbuf top vrefn sample hold array_bit units=4
xbit1 vbuf top vrefn sample hold array_bit units=2
xbit0 vbuf top vrefn sample hold array_bit units=1
xterm vbuf top vrefn sample hold array_bit units=1
xtop top sample vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_wire top 0 0 sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield

.control
set num_threads=1

ac dec 40 10 1g
let loop = v(vbuf) / (v(vin) - v(vbuf))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_sampling_hz when loop_db=0
meas ac phase_sampling find loop_phase at=unity_sampling_hz
let phase_margin_sampling_deg = 180 + phase_sampling
let dc_gain_sampling_db = loop_db[0]

alterparam sampling=0
reset
ac dec 40 10 1g
let loop = v(vbuf) / (v(vin) - v(vbuf))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_released_hz when loop_db=0
meas ac phase_released find loop_phase at=unity_released_hz
let phase_margin_released_deg = 180 + phase_released
let dc_gain_released_db = loop_db[0]

* the row reads the worse of the two cases
let phase_margin_sampling_deg = ac1.phase_margin_sampling_deg
let unity_sampling_hz = ac1.unity_sampling_hz
let dc_gain_sampling_db = ac1.dc_gain_sampling_db
let phase_margin_deg = phase_margin_released_deg
if phase_margin_sampling_deg < phase_margin_released_deg
  let phase_margin_deg = phase_margin_sampling_deg
end
print phase_margin_deg phase_margin_sampling_deg phase_margin_released_deg
print unity_sampling_hz unity_released_hz dc_gain_sampling_db dc_gain_released_db
.endc
.end
