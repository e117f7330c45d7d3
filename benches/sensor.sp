elbtherm sensor core over temperature
.param vsens=0.9

vsens vsens 0 {vsens}
xsensor vsens 0 vctat elbtherm_sensor

.control
set num_threads=1
save v(vctat) i(vsens)

foreach temperature 0 70
  option temp=$temperature
  op
end

let vctat_0c = op1.v(vctat)
let vctat_70c = op2.v(vctat)
let slope_mv_per_c = 1000 * (vctat_70c - vctat_0c) / 70
let current_0c_na = -1e9 * op1.i(vsens)
let current_70c_na = -1e9 * op2.i(vsens)
print vctat_0c vctat_70c slope_mv_per_c current_0c_na current_70c_na
.endc
