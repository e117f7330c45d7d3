elbtherm noise of one reading, estimates from .noise
.include ../design/params.spice

* KLU gives wrong .noise results
.options sparse

vdd vdd 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg
btemperature temperature 0 v={temper}

* sensor, buffer and array tracking
xsensor vsens 0 vctat elbtherm_sensor
vprobe vctat vin dc 0 ac 1
xbuffer vdd 0 ibias vin vbuf elbtherm_buffer
xdac vdd 0 vbuf vrefp vrefn top vdd vdd 0 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xwire_vbuf vbuf 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
icore_probe 0 vctat dc 0 ac 1

* comparator held at the start of evaluation
* The decision nodes are held at VSS, where the clock rise leaves them, and the pair's
* currents flow into the holding sources. The G elements are noiseless and only keep the
* sampled gate at VREFN, since its leakage would otherwise pull it towards VSS.
vcmp_cm cmp_cm 0 {vrefn_level}
vcmp_in cmp_in cmp_cm dc 0 ac 1
xcmp_hold vdd 0 cmp_cm cmp_in vdd 0 cmp_hold_out elbtherm_comparator
ghold_gate xcmp_hold.inp_hold cmp_cm xcmp_hold.inp_hold cmp_cm 1n
vhold_p xcmp_hold.integ_p 0 0
vhold_n xcmp_hold.integ_n 0 0
hsense_p cmp_sense_p 0 vhold_p 1meg
hsense_n cmp_sense_n 0 vhold_n 1meg
* set_n and reset_n float in this state. With the drawn cell the operating point settled at tt
* with reset_n low despite a nodeset, which cut the tail, so noiseless 1 nS elements keep both
* at VDD as the precharge leaves them.
gkeep_reset xcmp_hold.reset_n vdd xcmp_hold.reset_n vdd 1n
gkeep_set xcmp_hold.set_n vdd xcmp_hold.set_n vdd 1n

* comparator sampling its reference
xcmp_sample vdd 0 cmp_reference cmp_cm 0 vdd cmp_sample_out elbtherm_comparator
gsample_bias cmp_reference cmp_cm cmp_reference cmp_cm 1n
ireference_probe 0 cmp_reference dc 0 ac 1

* comparator free for one decision
vcmp_step cmp_step cmp_cm 1m
vcmp_clock cmp_clock 0 pulse(0 {vdd} 1u 1n 1n 4u 10u)
xcmp_free vdd 0 cmp_cm cmp_step cmp_clock 0 cmp_free_out elbtherm_comparator

.control
set num_threads=1
set low_frequency = 0.1

* corner temperature and core current
op
let kelvin_temperature = v(temperature) - kelvin
let core_current = -i(vsens)
let half_supply = v(vdd) / 2
let latch_start = v(vdd) / 10
set kelvin_temperature = "$&kelvin_temperature"
set core_current = "$&core_current"
set half_supply = "$&half_supply"
set latch_start = "$&latch_start"

* sensor, buffer and array
noise v(vbuf) vprobe dec 20 $low_frequency 1g
let sensor_buffer_noise_uv_est = 1e6 * onoise_total
set sensor_buffer_noise_uv_est = "$&sensor_buffer_noise_uv_est"

* the array freezes the difference of its bottom and top plates
noise v(vbuf, top) vprobe dec 20 $low_frequency 1g
let sampled_noise_uv_est = 1e6 * onoise_total
set sampled_noise_uv_est = "$&sampled_noise_uv_est"

noise v(vctat) vprobe dec 20 $low_frequency 1g
let core_noise_uv_est = 1e6 * onoise_total
set core_noise_uv_est = "$&core_noise_uv_est"

* core against 2qI in each device
* In weak inversion both core devices carry the same current, so the node sees 4qI through
* its own impedance. With one pole this equals nkT/2C of the whole node, and it does not
* depend on the kit's noise model, which is wrong for a thick-oxide device that is fully on.
alter @vprobe[acmag] = 0
alter @vcmp_in[acmag] = 0
ac dec 20 $low_frequency 1g
let frequency_hz = real(frequency)
let core_z2 = mag(v(vctat))^2
let last = length(frequency_hz) - 1
let steps = frequency_hz[1,last] - frequency_hz[0,last-1]
let core_z2_area = mean(steps * (core_z2[1,last] + core_z2[0,last-1]) / 2) * last
let core_shot_noise_uv_est = 1e6 * sqrt(4 * echarge * $core_current * core_z2_area)
let core_node_pf = 1e12 * sqrt(core_z2[0]) / (4 * core_z2_area)
let core_slope_factor = 2 * $core_current * sqrt(core_z2[0]) * echarge / (boltz * $kelvin_temperature)
set core_shot_noise_uv_est = "$&core_shot_noise_uv_est"
set core_node_pf = "$&core_node_pf"
set core_slope_factor = "$&core_slope_factor"

* reference copy kT/C
ac lin 1 1meg 1meg
let reference_copy_pf = 1e12 / (2 * pi * 1e6 * mag(v(cmp_reference)))
let reference_ktc_uv_est = 1e6 * sqrt(boltz * $kelvin_temperature / (1e-12 * reference_copy_pf))
set reference_copy_pf = "$&reference_copy_pf"
set reference_ktc_uv_est = "$&reference_ktc_uv_est"

* comparator input noise
* This is an estimate. The pair integrates its differential current on the decision nodes
* until the latch takes over, so the input noise at the start of evaluation is integrated
* up to 1/(2 t_int), the noise bandwidth of an integration lasting t_int. t_int runs from
* the clock edge until the latch nodes of a free copy together pass vdd/10 on a 1 mV input.
tran 1n 5u 0 1n
let latch_sum = v(xcmp_free.latch_p) + v(xcmp_free.latch_n)
meas tran comparator_integration_s trig v(cmp_clock) val=$half_supply rise=1 targ latch_sum val=$latch_start rise=1
let comparator_bandwidth = 1 / (2 * comparator_integration_s)
noise v(cmp_sense_p, cmp_sense_n) vcmp_in dec 20 $low_frequency $&comparator_bandwidth
let comparator_noise_uv_est = 1e6 * inoise_total
set comparator_noise_uv_est = "$&comparator_noise_uv_est"

* vbuf slope from 0 to 70 C
option temp=0
op
set vbuf_cold = "$&v(vbuf)"
option temp=70
op
let vbuf_slope_mv_per_c = 1e3 * (v(vbuf) - $vbuf_cold) / 70

* one reading
let sensor_buffer_noise_uv_est = $sensor_buffer_noise_uv_est
let sampled_noise_uv_est = $sampled_noise_uv_est
let core_noise_uv_est = $core_noise_uv_est
let core_shot_noise_uv_est = $core_shot_noise_uv_est
let core_node_pf = $core_node_pf
let core_slope_factor = $core_slope_factor
let reference_copy_pf = $reference_copy_pf
let reference_ktc_uv_est = $reference_ktc_uv_est
let comparator_noise_uv_est = $comparator_noise_uv_est
let reading_noise_uv_est = sqrt(sampled_noise_uv_est^2 + comparator_noise_uv_est^2 + reference_ktc_uv_est^2)
let reading_noise_c_est = 1e-3 * reading_noise_uv_est / abs(vbuf_slope_mv_per_c)
print sensor_buffer_noise_uv_est sampled_noise_uv_est core_noise_uv_est core_shot_noise_uv_est core_node_pf core_slope_factor
print reference_copy_pf reference_ktc_uv_est comparator_noise_uv_est vbuf_slope_mv_per_c reading_noise_uv_est reading_noise_c_est
.endc
