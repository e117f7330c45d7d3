elbtherm model bench, sensor and buffer levels with the array tracking, 0 to 70 C
* The model command puts the kit, the cells and the window taps ahead of this body.

* supplies, taps and bias
vdd vdd 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

* sensor and buffer loaded by the tracking array
xsensor vsens 0 vctat elbtherm_sensor
xbuffer vdd 0 ibias vctat vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top vdd vdd 0 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refn vrefn 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refp vrefp 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

.control
set num_threads=1
set numdgt=10
save v(vctat) v(vbuf)
foreach temperature 0 10 20 30 40 50 60 70
  option temp=$temperature
  op
  let vctat_{$temperature}c = v(vctat)
  let vbuf_{$temperature}c = v(vbuf)
  print vctat_{$temperature}c vbuf_{$temperature}c
end
.endc
