elbtherm buffered sensor output at 0 25 35 and 70 C, array sampling
.include ../design/params.spice

vdd vdd 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

xsensor vsens 0 vctat elbtherm_sensor
xbuffer vdd 0 ibias vctat vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top vdd vdd 0 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

.control
set num_threads=1
save v(vbuf) v(vctat) v(vrefp) v(vrefn)

foreach temperature 0 25 35 70
  option temp=$temperature
  op
end

let vbuf_0c = op1.v(vbuf)
let vbuf_25c_mv = 1000 * op2.v(vbuf)
let vbuf_35c = op3.v(vbuf)
let vbuf_70c = op4.v(vbuf)
let window = op1.v(vrefp) - op1.v(vrefn)
let top_margin_pct = 100 * (op1.v(vrefp) - vbuf_0c) / window
let bottom_margin_pct = 100 * (vbuf_70c - op4.v(vrefn)) / window
let trim_error_35c_c = 70 * (vbuf_35c - vbuf_0c) / (vbuf_70c - vbuf_0c) - 35

* buffer share of the bow
let vctat_trim_error_35c_c = 70 * (op3.v(vctat) - op1.v(vctat)) / (op4.v(vctat) - op1.v(vctat)) - 35
let buffer_bow_35c_c = trim_error_35c_c - vctat_trim_error_35c_c
print vbuf_0c vbuf_25c_mv vbuf_35c vbuf_70c top_margin_pct bottom_margin_pct trim_error_35c_c
print vctat_trim_error_35c_c buffer_bow_35c_c
.endc
