elbtherm comparator decision band with INN on a capacitor of the array's top plate
.include ../design/params.spice
.include transient.spice

* supplies and taps
vdd vdd 0 {vdd}
vrefn_tap refn_ladder 0 {vrefn_level}
rrefn_tap refn_ladder vrefn 10k

* top plate: one kit MIM of the drawn array's measured top-plate capacitance, 1024 units of
* 6.125 fF and 640 fF of extracted wiring and fringe. The side is set from the kit model's typical
* 2.0 fF/um2 over the drawn side plus its 0.15 um bias, so the capacitor follows the cap corner
* as the array does.
.param ctop=6.91p
.param top_side={sqrt(ctop/2e-15) - 0.15}
xtop top bottom sky130_fd_pr__cap_mim_m3_1 w={top_side} l={top_side} mf=1 m=1

* top-plate switch to VREFN, the DAC's 1/0.15 device on a buf_1 from sample, as the DAC drives it
xtop_switch top top_on vrefn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtop_drive sample 0 0 vdd vdd top_on sky130_fd_sc_hd__buf_1

* Trial k samples vin onto the bottom plate in period 2k and moves the bottom plate to the
* trial level 20 ns after sample falls, once the top plate is open, as a DAC bit moves. vin
* lies (k - 5.5) spacings from the trial level plus center, through 1 kOhm.
.param vmid={(vrefp_level+vrefn_level)/2}
.param center=0
.param spacing=150u
.param tp={clock_period}
.param move=20n
.param edge=2n
vbottom bottom_source 0 pwl(0 {vmid+center-5.5*spacing}
+ {1*tp+move} {vmid+center-5.5*spacing} {1*tp+move+edge} {vmid} {2*tp} {vmid} {2*tp+edge} {vmid+center-4.5*spacing}
+ {3*tp+move} {vmid+center-4.5*spacing} {3*tp+move+edge} {vmid} {4*tp} {vmid} {4*tp+edge} {vmid+center-3.5*spacing}
+ {5*tp+move} {vmid+center-3.5*spacing} {5*tp+move+edge} {vmid} {6*tp} {vmid} {6*tp+edge} {vmid+center-2.5*spacing}
+ {7*tp+move} {vmid+center-2.5*spacing} {7*tp+move+edge} {vmid} {8*tp} {vmid} {8*tp+edge} {vmid+center-1.5*spacing}
+ {9*tp+move} {vmid+center-1.5*spacing} {9*tp+move+edge} {vmid} {10*tp} {vmid} {10*tp+edge} {vmid+center-0.5*spacing}
+ {11*tp+move} {vmid+center-0.5*spacing} {11*tp+move+edge} {vmid} {12*tp} {vmid} {12*tp+edge} {vmid+center+0.5*spacing}
+ {13*tp+move} {vmid+center+0.5*spacing} {13*tp+move+edge} {vmid} {14*tp} {vmid} {14*tp+edge} {vmid+center+1.5*spacing}
+ {15*tp+move} {vmid+center+1.5*spacing} {15*tp+move+edge} {vmid} {16*tp} {vmid} {16*tp+edge} {vmid+center+2.5*spacing}
+ {17*tp+move} {vmid+center+2.5*spacing} {17*tp+move+edge} {vmid} {18*tp} {vmid} {18*tp+edge} {vmid+center+3.5*spacing}
+ {19*tp+move} {vmid+center+3.5*spacing} {19*tp+move+edge} {vmid} {20*tp} {vmid} {20*tp+edge} {vmid+center+4.5*spacing}
+ {21*tp+move} {vmid+center+4.5*spacing} {21*tp+move+edge} {vmid} {22*tp} {vmid} {22*tp+edge} {vmid+center+5.5*spacing}
+ {23*tp+move} {vmid+center+5.5*spacing} {23*tp+move+edge} {vmid})
rbottom bottom_source bottom 1k

* sample and comparator clock through kit buffers, as the logic drives them
vsample sample_source 0 pulse({vdd} 0 {tp} 2n 2n {tp-2n} {2*tp})
vcmp_clk cmp_clk_source 0 pulse(0 {vdd} {1.5*tp} 2n 2n {tp/2-2n} {2*tp})
xsample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xcmp_clk cmp_clk_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xcomparator vdd 0 vrefn top cmp_clk top_on out elbtherm_comparator
xwire_refn vrefn 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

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
let center = 0
let spacing = 150u
while pass lt 2
  alterparam center = $&center
  alterparam spacing = $&spacing
  reset
  tran $&tran_step $&stop 0 $&tran_max
  let runs = runs + 1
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
print trip_uv resolved_uv resolved_lsb quarter_code_uv simulated_us
.endc
