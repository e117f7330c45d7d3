elbtherm noise terms sampled onto the array, estimates from .noise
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
vprobe vctat vin dc 0 ac 1
xbuffer vdd 0 ibias vin vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top vdd vdd 0 0 0 0 0 0 0 0 0 0 elbtherm_dac
xwire_vctat vctat 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* Transient runs are noiseless, so each term is the output noise integrated
* while the array samples, which stands for what one conversion freezes.
.control
set num_threads=1

noise v(vbuf) vprobe dec 20 0.1 1g
setplot noise2
let sensor_buffer_noise_uv_est = 1e6 * onoise_total
print sensor_buffer_noise_uv_est

* the array freezes the difference of its bottom and top plates
noise v(vbuf, top) vprobe dec 20 0.1 1g
setplot noise4
let sampled_noise_uv_est = 1e6 * onoise_total
print sampled_noise_uv_est
.endc
