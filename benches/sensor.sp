elbtherm sensor core over temperature
.include ../design/params.spice

vsens vsens 0 {vsens}
iprobe 0 vctat 0
xsensor vsens 0 vctat elbtherm_sensor

.csparam vsens_level={vsens}
.csparam vrefn_tap={vrefn_level}

.control
set num_threads=1
save v(vctat) i(vsens)

foreach temperature 0 20 35 50 70
  option temp=$temperature
  op
end

* gm/ID of each device from the node's own small-signal response: 1 pA into vctat gives
* gm_lower + gm_upper, and a VSENS step gives the upper device's share of it
* Vectors stay in the plot of their analysis, so each result is kept in a variable.
foreach temperature 0 35 70
  option temp=$temperature
  op
  let current = -i(vsens)
  set current_{$temperature}c = "$&current"
  dc iprobe 0 1p 1p
  let change = v(vctat)[1] - v(vctat)[0]
  set probed_{$temperature}c = "$&change"
  dc vsens 0.8995 0.9005 0.001
  let change = v(vctat)[1] - v(vctat)[0]
  set stepped_{$temperature}c = "$&change"
end

let vctat_0c = op1.v(vctat)
let vctat_70c = op5.v(vctat)
let slope_mv_per_c = 1000 * (vctat_70c - vctat_0c) / 70
let current_0c_na = -1e9 * op1.i(vsens)
let current_70c_na = -1e9 * op5.i(vsens)

* error of the bare core after a trim at 0 and 70 C, worst of 20, 35 and 50 C
let span = vctat_70c - vctat_0c
let error_20c = 70 * (op2.v(vctat) - vctat_0c) / span - 20
let error_35c = 70 * (op3.v(vctat) - vctat_0c) / span - 35
let error_50c = 70 * (op4.v(vctat) - vctat_0c) / span - 50
let bare_trim_error_c = error_20c
if abs(error_35c) gt abs(bare_trim_error_c)
  let bare_trim_error_c = error_35c
end
if abs(error_50c) gt abs(bare_trim_error_c)
  let bare_trim_error_c = error_50c
end

let conductance_0c = 1p / $probed_0c
let share_0c = $stepped_0c / 0.001
let conductance_70c = 1p / $probed_70c
let share_70c = $stepped_70c / 0.001
let gm_id_lower_0c = (1 - share_0c) * conductance_0c / $current_0c
let gm_id_lower_70c = (1 - share_70c) * conductance_70c / $current_70c
let gm_id_upper_0c = share_0c * conductance_0c / $current_0c
let gm_id_upper_70c = share_70c * conductance_70c / $current_70c

* reading's sensitivity at 35 C to VSENS alone, and to the whole ladder drifting by 0.1 %
* (VSENS, VREFN and the window together); vctat stands for vbuf, whose offset the trim removes
let share_35c = $stepped_35c / 0.001
let vctat_35c = op3.v(vctat)
let vsens_sensitivity_c_per_mv = 1e-3 * share_35c / abs(span / 70)
let ladder_shift = 1e-3 * (share_35c * vsens_level - vrefn_tap - (vctat_35c - vrefn_tap))
let ladder_sensitivity_c = ladder_shift / abs(span / 70)

print vctat_0c vctat_70c slope_mv_per_c current_0c_na current_70c_na error_20c error_35c error_50c bare_trim_error_c gm_id_lower_0c gm_id_lower_70c gm_id_upper_0c gm_id_upper_70c
print vsens_sensitivity_c_per_mv ladder_sensitivity_c
.endc
