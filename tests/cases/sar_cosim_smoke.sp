SAR logic in d_cosim, one conversion cut by reset in B9 and two full ones

.param vdd = 1.8
.param vrefp = 0.46
.param vrefn = 0.30
.param ratio = 0.587
.param tclk = {1 / 120k}

* supplies and input level
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vin vin 0 {vrefn + ratio * (vrefp - vrefn)}

* clk rises at tclk/2 and every tclk after
vclk clk_a 0 pulse(0 {vdd} {tclk / 2} 5n 5n {tclk / 2 - 5n} {tclk})
vstart start_a 0 pwl(0 0 2u 0 2.005u {vdd})

* Reset is released at 10 us, then pulled low again for one clk period
* starting 1 us into B9 of the first conversion.
vrst rst_a 0 pwl(0 0 10u 0 10.005u {vdd} 46.833u {vdd} 46.838u 0
+ {46.833u + tclk} 0 {46.838u + tclk} {vdd})

* TRIP = 610 lies above the input's code, so both readings after the reset are hot,
* with HYST = 4 and AVERAGE low
vtie_high tie_high_a 0 {vdd}
vtie_low tie_low_a 0 0

abridge_in [clk_a rst_a start_a tie_high_a tie_low_a] [clk rst_n start high low] to_digital
.model to_digital adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

* logic under test
* A delay above 1 ns avoids d_cosim's zero-delay warning on the first 1 ns step.
asar [low low high low low high low low high high low low low high low cmp start rst_n clk]
+ [sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done valid fine1 fine0 alert] sar_ctrl
.model sar_ctrl d_cosim delay = 2n simulation = "build/cosim/sar_cosim.so"

abridge_out [sample cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done valid fine1 fine0 alert]
+ [sample_a cmp_clk_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+  c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a valid_a fine1_a fine0_a alert_a] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vdd}

* ideal array and comparator
* The top plate lies below VREFN by the input's excess over the trial level.
* Its sign is taken on the rising edge of cmp_clk and held, as the SR latch does.
btrial trial 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) / 1024 / {vdd} *
+ (512 * v(d9_a) + 256 * v(d8_a) + 128 * v(d7_a) + 64 * v(d6_a) + 32 * v(d5_a)
+  + 16 * v(d4_a) + 8 * v(d3_a) + 4 * v(d2_a) + 2 * v(d1_a) + v(d0_a))
btop top 0 v = v(vrefn) - (v(vin) - v(trial))
abelow [%vd(vrefn top)] [below] below_vrefn
.model below_vrefn adc_bridge in_low = 0 in_high = 0
alatch below cmp_clk null null cmp cmp_n latch
.model latch d_dff

* code read back as a number
bcode code 0 v = (512 * v(c9_a) + 256 * v(c8_a) + 128 * v(c7_a) + 64 * v(c6_a)
+ + 32 * v(c5_a) + 16 * v(c4_a) + 8 * v(c3_a) + 4 * v(c2_a) + 2 * v(c1_a) + v(c0_a)) / {vdd}

.control
set num_threads = 1
save sample_a cmp_clk_a d9_a code done_a valid_a fine1_a fine0_a alert_a
tran 50n 300u

* trial bit set in B9, then dropped by the reset
meas tran b9_trial find v(d9_a) at = 46.5u
meas tran b9_sample find v(sample_a) at = 46.5u
meas tran reset_trial find v(d9_a) at = 50u
meas tran reset_sample find v(sample_a) at = 50u

* first conversion after reset ends at 179.17 us, the next at 279.17 us
meas tran valid_before find v(valid_a) at = 175u
meas tran code_first find v(code) at = 183u
meas tran done_first find v(done_a) at = 183u
meas tran valid_first find v(valid_a) at = 183u
meas tran done_after find v(done_a) at = 190u
meas tran code_second find v(code) at = 295u
meas tran done_second find v(done_a) at = 283u
meas tran alert_first find v(alert_a) at = 183u
meas tran alert_second find v(alert_a) at = 283u
meas tran fine1_second find v(fine1_a) at = 283u
meas tran fine0_second find v(fine0_a) at = 283u
meas tran done_rise_first when v(done_a) = 0.9 rise = 1
meas tran done_rise_second when v(done_a) = 0.9 rise = 2

let expected = floor(0.587 * 1024)
let first = floor(code_first + 0.5)
let second = floor(code_second + 0.5)
echo "expected code = $&expected"
echo "code = $&first after the reset, then code = $&second"
echo "done = $&done_first valid = $&valid_first at 183 us, valid = $&valid_before before"

let failures = 0
if b9_trial < 0.9 | b9_sample > 0.9
  echo "FAIL: B9 did not start before the reset"
  let failures = failures + 1
end
if reset_trial > 0.9 | reset_sample < 0.9
  echo "FAIL: reset did not clear the bits and raise sample"
  let failures = failures + 1
end
if valid_before > 0.9 | valid_first < 0.9
  echo "FAIL: valid not set by the first done"
  let failures = failures + 1
end
if done_first < 0.9 | done_after > 0.9 | done_second < 0.9
  echo "FAIL: done is not a one-cycle pulse per conversion"
  let failures = failures + 1
end
if abs(done_rise_first - 179.17u) > 0.1u | abs(done_rise_second - 279.17u) > 0.1u
  echo "FAIL: done is not at 179.17 and 279.17 us"
  let failures = failures + 1
end
if alert_first > 0.9 | alert_second < 0.9
  echo "FAIL: alert is not raised by the second hot reading"
  let failures = failures + 1
end
if fine1_second > 0.9 | fine0_second > 0.9
  echo "FAIL: code_fine is not zero with AVERAGE low"
  let failures = failures + 1
end
if first <> expected | second <> expected
  echo "FAIL: code differs from $&expected"
  let failures = failures + 1
end
if failures = 0
  echo "PASS: sar_cosim_smoke"
else
  echo "FAIL: sar_cosim_smoke"
  quit 1
end
quit 0
.endc

.end
