SAR logic in d_cosim over three transients in one ngspice process

.param vdd = 1.8
.param vrefp = 0.46
.param vrefn = 0.30
.param tclk = {1 / 120k}

* input above the window, so every bit is kept and the code is 1023
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vin vin 0 0.5

* clk rises at tclk/2 and every tclk after, reset is released at 10 us
vclk clk_a 0 pulse(0 {vdd} {tclk / 2} 5n 5n {tclk / 2 - 5n} {tclk})
vstart start_a 0 pwl(0 0 2u 0 2.005u {vdd})
vrst rst_a 0 pwl(0 0 10u 0 10.005u {vdd})

* TRIP = 1023 makes every reading hot, with HYST = 4 and AVERAGE low
vtie_high tie_high_a 0 {vdd}
vtie_low tie_low_a 0 0

abridge_in [clk_a rst_a start_a tie_high_a tie_low_a] [clk rst_n start high low] to_digital
.model to_digital adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

* logic under test
asar [low low high low low high high high high high high high high high high cmp start rst_n clk]
+ [sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done valid fine1 fine0 alert] sar_ctrl
.model sar_ctrl d_cosim delay = 2n simulation = "build/cosim/sar_cosim.so"

abridge_out [sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done valid fine1 fine0 alert]
+ [sample_a sample_top_a cmp_clk_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+  c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a valid_a fine1_a fine0_a alert_a] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vdd}

* ideal array and comparator, as in the smoke deck
btrial trial 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) / 1024 / {vdd} *
+ (512 * v(d9_a) + 256 * v(d8_a) + 128 * v(d7_a) + 64 * v(d6_a) + 32 * v(d5_a)
+  + 16 * v(d4_a) + 8 * v(d3_a) + 4 * v(d2_a) + 2 * v(d1_a) + v(d0_a))
btop top 0 v = v(vrefn) - (v(vin) - v(trial))
abelow [%vd(vrefn top)] [below] below_vrefn
.model below_vrefn adc_bridge in_low = 0 in_high = 0
alatch below cmp_clk null null cmp cmp_n latch
.model latch d_dff

* outputs as two words, high bits first, in units of vdd
bhigh high_word 0 v = (8192 * v(sample_a) + 4096 * v(sample_top_a) + 2048 * v(cmp_clk_a)
+ + 1024 * v(done_a) + 512 * v(valid_a) + 256 * v(fine1_a) + 128 * v(fine0_a) + 64 * v(alert_a)) / {vdd}
bdac dac_word 0 v = (512 * v(d9_a) + 256 * v(d8_a) + 128 * v(d7_a) + 64 * v(d6_a) + 32 * v(d5_a)
+ + 16 * v(d4_a) + 8 * v(d3_a) + 4 * v(d2_a) + 2 * v(d1_a) + v(d0_a)) / {vdd}
bcode code 0 v = (512 * v(c9_a) + 256 * v(c8_a) + 128 * v(c7_a) + 64 * v(c6_a)
+ + 32 * v(c5_a) + 16 * v(c4_a) + 8 * v(c3_a) + 4 * v(c2_a) + 2 * v(c1_a) + v(c0_a)) / {vdd}

.control
set num_threads = 1
set failures = 0
set run = 0
save high_word dac_word code

* Every run is checked 5 us into its reset, where sample and sample_top are high
* (high word 12288) and every other output is low. The first run stops in the
* DONE cycle of its second reading, with sample and sample_top high as in reset,
* the second in the second half of B0 of its third conversion, with every output
* but DONE and CODE_FINE opposite to its reset value.
foreach stop 233u 327u 140u
  if $run > 0
    reset
  end
  let number = $run + 1
  set run = "$&number"
  tran 50n $stop
  meas tran reset_high find v(high_word) at = 5u
  meas tran reset_dac find v(dac_word) at = 5u
  meas tran reset_code find v(code) at = 5u
  meas tran first_code find v(code) at = 133u
  let start_word = floor(reset_high + 0.5)
  let dac = floor(reset_dac + 0.5)
  let first = floor(first_code + 0.5)
  echo "run $run: in reset high word $&start_word, dac $&dac, code $&reset_code; first code $&first"
  let missed = 0
  if start_word <> 12288 | dac <> 0 | reset_code > 0.5
    echo "FAIL: run $run does not start from the reset outputs"
    let missed = missed + 1
  end
  if first <> 1023
    echo "FAIL: run $run converts to $&first, not 1023"
    let missed = missed + 1
  end
  if $run = 1
    meas tran end_high find v(high_word) at = 232u
    let end_word = floor(end_high + 0.5)
    echo "run 1 ends with high word $&end_word"
    if end_word <> 13888
      echo "FAIL: run 1 does not end in the DONE cycle with sample high"
      let missed = missed + 1
    end
  end
  if $run = 2
    meas tran end_high find v(high_word) at = 326u
    meas tran end_dac find v(dac_word) at = 326u
    meas tran end_code find v(code) at = 326u
    let end_word = floor(end_high + 0.5)
    let end_dac_word = floor(end_dac + 0.5)
    let end_code_word = floor(end_code + 0.5)
    echo "run 2 ends with high word $&end_word, dac $&end_dac_word, code $&end_code_word"
    if end_word <> 2624 | end_dac_word <> 1023 | end_code_word <> 1023
      echo "FAIL: run 2 does not end in B0 with the outputs opposite to reset"
      let missed = missed + 1
    end
  end
  let total = $failures + missed
  set failures = "$&total"
end

if $failures = 0
  echo "PASS: sar_cosim_rerun"
else
  echo "FAIL: sar_cosim_rerun"
  quit 1
end
quit 0
.endc

.end
