elbtherm binary array, each bit's capacitance at the top plate
.include ../design/params.spice

* supplies and taps
* The top plate is held by the source that reads its current, so its own switch stays open.
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp_level} ac 0
vrefn vrefn 0 {vrefn_level} ac 0
vin vin 0 {(vrefp_level+vrefn_level)/2} ac 0
vtop top 0 {vrefn_level}

* logic levels, changed by the loop below
vsample sample 0 0
vsample_top sample_top 0 0
vd9 d9 0 0
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xdac vdd 0 vin vrefp vrefn top sample sample_top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 top_on elbtherm_dac

.csparam vdd_level={vdd}

.control
set num_threads=1
save i(vtop)
* Vectors made after the first analysis would belong to its plot and vanish from the next
* one, so every vector that the loop fills is made here.
let frequency = 100k
let omega = 2 * pi * frequency
let unit_ff = vector(10)
let baseline = vector(2)
let bit = 0
let array_ff = 0

* VREFP carries the signal, so a bit counts only while its plates sit on VREFP. The run with
* every bit on VREFN gives the coupling of the VREFP wiring itself, which is taken off each bit.
alter vrefp acmag = 1
ac lin 1 $&frequency $&frequency
let baseline[0] = real(i(vtop))
let baseline[1] = imag(i(vtop))
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9
  alter $source dc = $&vdd_level
  ac lin 1 $&frequency $&frequency
  let unit_ff[bit] = 1e15 * sqrt((real(i(vtop)) - baseline[0])^2 + (imag(i(vtop)) - baseline[1])^2) / omega
  alter $source dc = 0
  let bit = bit + 1
end

* whole array sampling VIN, termination included
alter vrefp acmag = 0
alter vin acmag = 1
alter vsample dc = $&vdd_level
ac lin 1 $&frequency $&frequency
let array_ff = 1e15 * mag(i(vtop)) / omega

* DNL of the major transitions, in LSB of the array
let lsb_ff = array_ff / 1024
let below_128 = unit_ff[0] + unit_ff[1] + unit_ff[2] + unit_ff[3] + unit_ff[4] + unit_ff[5] + unit_ff[6]
let below_256 = below_128 + unit_ff[7]
let below_512 = below_256 + unit_ff[8]
let dnl_128 = (unit_ff[7] - below_128) / lsb_ff - 1
let dnl_256 = (unit_ff[8] - below_256) / lsb_ff - 1
let dnl_512 = (unit_ff[9] - below_512) / lsb_ff - 1
let dnl_768 = dnl_256
let dnl_max_lsb = max(abs(dnl_128), max(abs(dnl_256), abs(dnl_512)))
let bit9_ff = unit_ff[9]
let bit8_ff = unit_ff[8]
let bit7_ff = unit_ff[7]
let bit0_ff = unit_ff[0]
let array_pf = array_ff / 1000
print bit9_ff bit8_ff bit7_ff bit0_ff array_pf dnl_128 dnl_256 dnl_512 dnl_768 dnl_max_lsb
.endc
