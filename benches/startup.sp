elbtherm start-up of sensor and buffer from both supply orders, array tracking
.include ../design/params.spice
.param vdd_delay=0 vsens_delay=50u ramp=0 final_level=0

vdd vdd 0 pwl(0 {(1-ramp)*vdd} {vdd_delay} {(1-ramp)*vdd} {vdd_delay+20u} {vdd})
vsens vsens 0 pwl(0 {(1-ramp)*vsens} {vsens_delay} {(1-ramp)*vsens} {vsens_delay+20u} {vsens})
vrefp_tap refp_ladder 0 pwl(0 {(1-ramp)*vrefp_level} 20u {(1-ramp)*vrefp_level} 40u {vrefp_level})
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 pwl(0 {(1-ramp)*vrefn_level} 20u {(1-ramp)*vrefn_level} 40u {vrefn_level})
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

* reset holds the array on the buffer, so its sample inputs follow the supply
xsensor vsens 0 vctat elbtherm_sensor
xbuffer vdd 0 ibias vctat vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top vdd vdd 0 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* distance from the final value, in mV
berror error_mv 0 v = 1000 * abs(v(vbuf) - {final_level})

.control
set num_threads=1
save v(vbuf) v(error_mv)

* final value from the powered operating point
op
let final = v(vbuf)
alterparam final_level = $&final

* sensor supply after the main supply
* A run still outside the band at its end reports its whole length.
alterparam ramp=1
reset
tran 1u 3m uic
meas tran settle_s when v(error_mv)=0.1 fall=last
let settle_us = 1e6 * settle_s
if v(error_mv)[length(v(error_mv)) - 1] > 0.1
  let settle_us = 3000
end
print settle_us

* main supply after the sensor supply
alterparam vdd_delay=50u
alterparam vsens_delay=0
reset
tran 1u 3m uic
meas tran settle_s when v(error_mv)=0.1 fall=last
let settle_us = 1e6 * settle_s
if v(error_mv)[length(v(error_mv)) - 1] > 0.1
  let settle_us = 3000
end
print settle_us
.endc
