elbtherm analog power by block over one conversion in back-to-back operation
.include ../design/params.spice
.include ../design/elbtherm.spice
.include alert_ties.spice

* one supply for each block, and one for the bench's own drivers
vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vsens vsens 0 {vsens}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k
ibias ibias 0 100n
rbias ibias 0 50meg

vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 5n 5n {clock_period/2-5n} {clock_period})
vstart start_source 0 pwl(0 {vdd} {clock_period/4} {vdd} {clock_period/4+5n} 0)
vrst rst_source 0 pwl(0 {vdd} {1.25*clock_period} {vdd} {1.25*clock_period+5n} 0)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* trip level, hysteresis and mode
xties vdd 0 trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0 hyst3 hyst2 hyst1 hyst0 average alert_ties

xdut vdd_buffer vdd_dac vdd_comparator vdd_logic 0 vsens vrefp vrefn ibias clk start rst_n trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0 hyst3 hyst2 hyst1 hyst0 average code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 code_fine1 code_fine0 done valid alert elbtherm_core
cload_code9 code9 0 10f
cload_code8 code8 0 10f
cload_code7 code7 0 10f
cload_code6 code6 0 10f
cload_code5 code5 0 10f
cload_code4 code4 0 10f
cload_code3 code3 0 10f
cload_code2 code2 0 10f
cload_code1 code1 0 10f
cload_code0 code0 0 10f
cload_code_fine1 code_fine1 0 10f
cload_code_fine0 code_fine0 0 10f
cload_done done 0 10f
cload_valid valid 0 10f
cload_alert alert 0 10f

* Conversions repeat every 12 periods once the first has ended at 15, so the window from 16
* to 28 periods holds one whole conversion in steady state.
.include transient.spice

.control
set num_threads=1
save v(vsens) v(vrefp) v(vrefn) v(vdd_buffer) v(vdd_dac) v(vdd_comparator) v(vdd_logic)
save i(vsens) i(vrefp_tap) i(vrefn_tap) i(vdd_buffer) i(vdd_dac) i(vdd_comparator) i(vdd_logic)
let stop = 28.8 * clock_period
tran $&tran_step $&stop 0 $&tran_max
let window_start = 16 * clock_period
let window_stop = 28 * clock_period

* block powers
* The DAC's share holds the charge that the taps deliver, though VREFN also refreshes the
* comparator's reference copy, because the two share the tap inside the product.
let sensor_power = -v(vsens) * i(vsens)
let buffer_power = -v(vdd_buffer) * i(vdd_buffer)
let dac_power = -v(vdd_dac) * i(vdd_dac) - v(vrefp) * i(vrefp_tap) - v(vrefn) * i(vrefn_tap)
let comparator_power = -v(vdd_comparator) * i(vdd_comparator)
let interface_power = -v(vdd_logic) * i(vdd_logic)
meas tran sensor_w avg sensor_power from=$&window_start to=$&window_stop
meas tran buffer_w avg buffer_power from=$&window_start to=$&window_stop
meas tran dac_w avg dac_power from=$&window_start to=$&window_stop
meas tran comparator_w avg comparator_power from=$&window_start to=$&window_stop
meas tran interface_w avg interface_power from=$&window_start to=$&window_stop

let sensor_uw = 1e6 * sensor_w
let buffer_uw = 1e6 * buffer_w
let dac_uw = 1e6 * dac_w
let comparator_uw = 1e6 * comparator_w
let interface_uw = 1e6 * interface_w
let analog_uw = sensor_uw + buffer_uw + dac_uw + comparator_uw + interface_uw
print analog_uw sensor_uw buffer_uw dac_uw comparator_uw interface_uw
.endc
