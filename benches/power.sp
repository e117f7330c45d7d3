elbtherm analog power over one conversion in back-to-back operation
.include ../design/params.spice
.include ../design/elbtherm.spice

vdd vdd 0 {vdd}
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

xdut vdd 0 vsens vrefp vrefn ibias clk start rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done valid elbtherm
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
cload_done done 0 10f
cload_valid valid 0 10f

* Conversions repeat every 12 periods once the first has ended at 15, so the window from 16
* to 28 periods holds one whole conversion in steady state.
.include transient.spice

.control
set num_threads=1
save v(vdd) v(vsens) v(vrefp) v(vrefn) i(vdd) i(vsens) i(vrefp_tap) i(vrefn_tap)
let stop = 28.8 * clock_period
tran $&tran_step $&stop 0 $&tran_max
let window_start = 16 * clock_period
let window_stop = 28 * clock_period
let sensor_power = -v(vsens) * i(vsens)
let supply_w = -v(vdd) * i(vdd) + sensor_power - v(vrefp) * i(vrefp_tap) - v(vrefn) * i(vrefn_tap)
meas tran analog_w avg supply_w from=$&window_start to=$&window_stop
meas tran sensor_w avg sensor_power from=$&window_start to=$&window_stop
let analog_uw = 1e6 * analog_w
let sensor_uw = 1e6 * sensor_w
print analog_uw sensor_uw
.endc
