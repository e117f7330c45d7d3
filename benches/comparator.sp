elbtherm comparator decisions on the array's top plate at the chain's transient settings
.include ../design/params.spice
.include transient.spice

* supplies and taps
vdd vdd 0 {vdd}
vrefp_tap refp_ladder 0 {vrefp_level}
rrefp_tap refp_ladder vrefp 10k
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k

* input steps
* Trial k samples vin in period 2k and decides its MSB in period 2k+1, where vin lies
* (k - 5.5) spacings from the MSB's trial level plus center. vin comes through 20 kOhm.
.param vmid={(vrefp_level+vrefn_level)/2}
.param center=0
.param spacing=150u
.param tp={clock_period}
vin vin_source 0 pwl(0 {vmid+center-5.5*spacing}
+ {2*tp} {vmid+center-5.5*spacing} {2*tp+10n} {vmid+center-4.5*spacing}
+ {4*tp} {vmid+center-4.5*spacing} {4*tp+10n} {vmid+center-3.5*spacing}
+ {6*tp} {vmid+center-3.5*spacing} {6*tp+10n} {vmid+center-2.5*spacing}
+ {8*tp} {vmid+center-2.5*spacing} {8*tp+10n} {vmid+center-1.5*spacing}
+ {10*tp} {vmid+center-1.5*spacing} {10*tp+10n} {vmid+center-0.5*spacing}
+ {12*tp} {vmid+center-0.5*spacing} {12*tp+10n} {vmid+center+0.5*spacing}
+ {14*tp} {vmid+center+0.5*spacing} {14*tp+10n} {vmid+center+1.5*spacing}
+ {16*tp} {vmid+center+1.5*spacing} {16*tp+10n} {vmid+center+2.5*spacing}
+ {18*tp} {vmid+center+2.5*spacing} {18*tp+10n} {vmid+center+3.5*spacing}
+ {20*tp} {vmid+center+3.5*spacing} {20*tp+10n} {vmid+center+4.5*spacing}
+ {22*tp} {vmid+center+4.5*spacing} {22*tp+10n} {vmid+center+5.5*spacing})
rin vin_source vin 20k

* sample, MSB and comparator clock through kit buffers, as the logic drives them
vsample sample_source 0 pulse({vdd} 0 {tp} 2n 2n {tp-2n} {2*tp})
vmsb msb_source 0 pulse(0 {vdd} {tp} 2n 2n {tp-2n} {2*tp})
vcmp_clk cmp_clk_source 0 pulse(0 {vdd} {1.5*tp} 2n 2n {tp/2-2n} {2*tp})
xsample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xmsb msb_source 0 0 vdd vdd msb sky130_fd_sc_hd__buf_2
xcmp_clk cmp_clk_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdac vdd 0 vin vrefp vrefn top sample sample msb 0 0 0 0 0 0 0 0 0 top_on elbtherm_dac
xcomparator vdd 0 vrefn top cmp_clk top_on out elbtherm_comparator
xwire_vin vin 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refn vrefn 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xwire_refp vrefp 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

.csparam vdd_level={vdd}
.csparam quarter_code={(vrefp_level-vrefn_level)/4096}

.control
set num_threads=1
save v(out)
let stop = 24 * clock_period
let offsets = vector(24)
let decisions = vector(24)

* coarse pass, then a fine one around the trip point that it found. The coarse pass places
* the trip point between two trials 150 uV apart, so the fine pass spans 165 uV in 15 uV steps.
* The drawn cell's offset can lie outside the coarse span, so a coarse pass that decides all
* trials alike is repeated from its last trial, up to four times.
let fine_spacing = 15u
let pass = 0
let runs = 0
let points = 0
let center = 0
let spacing = 150u
while pass lt 2
  alterparam center = $&center
  alterparam spacing = $&spacing
  reset
  tran $&tran_step $&stop 0 $&tran_max
  let runs = runs + 1
  let points = points + length(time)
  let ones = 0
  let k = 0
  while k lt 12
    let when = (2 * k + 2) * clock_period - 20n
    meas tran out_k find v(out) at=$&when
    let index = 12 * pass + k
    let offsets[index] = center + (k - 5.5) * spacing
    let decisions[index] = out_k gt vdd_level / 2
    let ones = ones + decisions[index]
    let k = k + 1
  end
  let center = center + (6 - ones) * spacing
  let again = 0
  if pass lt 1
    if runs lt 5
      if ones lt 1
        let again = 1
      end
      if ones gt 11
        let again = 1
      end
    end
  end
  if again lt 1
    let spacing = fine_spacing
    let pass = pass + 1
  end
end

* trip point, and the band in which decisions are not yet right in both signs
let highest_low = -1
let lowest_high = 1
let k = 0
while k lt 24
  if decisions[k] gt 0.5
    if offsets[k] lt lowest_high
      let lowest_high = offsets[k]
    end
  else
    if offsets[k] gt highest_low
      let highest_low = offsets[k]
    end
  end
  let k = k + 1
end
let fine_ones = 0
let k = 12
while k lt 24
  let fine_ones = fine_ones + decisions[k]
  let k = k + 1
end
let trip_uv = 1e6 * center
let resolved_uv = 1e6 * (fine_spacing + (highest_low - lowest_high) * (highest_low gt lowest_high))
if fine_ones lt 1
  let resolved_uv = 1e6
end
if fine_ones gt 11
  let resolved_uv = 1e6
end
let quarter_code_uv = 1e6 * quarter_code
let resolved_lsb = resolved_uv / (4 * quarter_code_uv)
let simulated_us = 1e6 * runs * stop
let points_per_us = points / simulated_us
print trip_uv resolved_uv resolved_lsb quarter_code_uv points_per_us simulated_us
.endc
