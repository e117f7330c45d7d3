elbtherm sensor core start-up from the VSENS ramp, loaded by the buffer's input device
.param vsens=0.9
.param ramp=0 final_level=0

vdd vdd 0 {vdd}
vsens vsens 0 pwl(0 {(1-ramp)*vsens} 20u {vsens})
xsensor vsens 0 vctat elbtherm_sensor

* buffer input device and its mirror diode
* The tail resistor passes about 200 nA, the input device's share of the tail current,
* so the tail sits near the buffer's own level (0.84 to 1.02 V over the corners).
xinput mirror vctat tail tail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmirror mirror mirror 0 0 sky130_fd_pr__nfet_01v8 L=4 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rtail vdd tail 3.5meg

* distance from the final value, in mV
berror error_mv 0 v = 1000 * abs(v(vctat) - {final_level})

.control
set num_threads=1
save v(vctat) v(tail) v(error_mv)

* final value from the powered operating point
op
let vctat_final = v(vctat)
let tail_level = v(tail)
print vctat_final tail_level
alterparam final_level = $&vctat_final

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
.endc
