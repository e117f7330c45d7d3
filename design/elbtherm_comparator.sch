v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resets run while clk is low} -440 -690 0 0 0.25 0.25 {}
T {tail on from clk rise until a decision node falls} -440 -470 0 0 0.25 0.25 {}
T {long lvt tail limits the ff current} 170 -738 0 0 0.25 0.25 {}
T {tail starts every evaluation from vss} 620 -738 0 0 0.25 0.25 {}
T {a floating tail decays slowly through the pair, and inn then kept 0.5 mv of the previous decision} 550 -660 0 0 0.25 0.25 {}
T {144 um2 for offset, w/l 36 keeps gm/i high} 170 -438 0 0 0.25 0.25 {}
T {matches mp1} 620 -438 0 0 0.25 0.25 {}
T {pair bodies on pair_well, not vdd: ripple reached both gates through the gate-body capacitance and returned from inn through the dac taps,} 100 -340 0 0 0.25 0.25 {}
T {but from inp_hold straight to vss, so it became differential. on the tail that capacitance put 13 to 18 mv of kick-back on inn.} 100 -315 0 0 0.25 0.25 {}
T {1.15 pf sets the input noise} 1030 -420 0 0 0.25 0.25 {}
T {matches cp} 1280 -420 0 0 0.25 0.25 {}
T {same as the dac top-plate switch and on its gate net, so both plates open together and take the same charge} 1670 -738 0 0 0.25 0.25 {}
T {held from the end of sampling through b0, so a supply step during the bit cycles stays common-mode} 1670 -712 0 0 0.25 0.25 {}
T {replica of the dac top plate, 1025 units} 1630 -420 0 0 0.25 0.25 {}
T {matches the top-plate wire} 1930 -420 0 0 0.25 0.25 {}
T {inp_hold floats with the capacitance of the top plate on inn, so both gates take the same} 1600 -340 0 0 0.25 0.25 {}
T {kick-back (about 11 mv) during the evaluation. ch, cwh and ms must follow the dac top plate and its switch.} 1600 -310 0 0 0.25 0.25 {}
T {lvt, ends integration near 0.6 v, 12 um2 for offset} 170 -138 0 0 0.25 0.25 {}
T {bodies on vdd, not on the source, to avoid gate-body coupling} 620 -138 0 0 0.25 0.25 {}
T {regeneration, 2 um2 for offset} 170 162 0 0 0.25 0.25 {}
T {matches mn1} 620 162 0 0 0.25 0.25 {}
T {reset to vss} 1070 162 0 0 0.25 0.25 {}
T {latch_p high clears out} 170 462 0 0 0.25 0.25 {}
T {latch_n high sets out} 620 462 0 0 0.25 0.25 {}
T {precharge while clk is low} 1070 462 0 0 0.25 0.25 {}
T {holds the other node high once one has fallen} 1670 462 0 0 0.25 0.25 {}
T {the latch sides only reach the integration level (0.8 to 1.0 v), so they drive nmos gates only} 100 560 0 0 0.25 0.25 {}
T {out high when inp is above inn} 160 860 0 0 0.25 0.25 {}
T {holds out through the reset} 560 860 0 0 0.25 0.25 {}
T {if both decision nodes fall before the latch has split, out is set high, so it still ends at a rail} 100 900 0 0 0.25 0.25 {}
T {two 0.42/8 in series: a resistance that needs no bias and carries only well leakage} 2370 -738 0 0 0.25 0.25 {}
T {with mwc a low-pass near 50 khz. with half of mwc a 20 mv 1 mhz ripple's trip shift fell from 165 to 15 uv at tt, and ff needed more} 2370 -712 0 0 0.25 0.25 {}
T {256 um2 in the pair's well, about 2 pf} 2740 -438 0 0 0.25 0.25 {}
N -440 -750 -470 -750 {lab=CLK}
N -360 -750 -330 -750 {lab=clock_bar}
N -460 -570 -490 -570 {lab=CLK}
N -460 -530 -490 -530 {lab=reset_n}
N -460 -490 -490 -490 {lab=set_n}
N -340 -530 -310 -530 {lab=tail_gate}
N 120 -720 120 -690 {lab=tail}
N 80 -750 40 -750 {lab=tail_gate}
N 120 -780 120 -810 {lab=VDD}
N 120 -750 160 -750 {lab=VDD}
N 570 -780 570 -810 {lab=tail}
N 530 -750 490 -750 {lab=clock_bar}
N 570 -720 570 -690 {lab=VSS}
N 570 -750 610 -750 {lab=VSS}
N 120 -420 120 -390 {lab=integ_p}
N 80 -450 40 -450 {lab=inp_hold}
N 120 -480 120 -510 {lab=tail}
N 120 -450 160 -450 {lab=pair_well}
N 570 -420 570 -390 {lab=integ_n}
N 530 -450 490 -450 {lab=INN}
N 570 -480 570 -510 {lab=tail}
N 570 -450 610 -450 {lab=pair_well}
N 1000 -480 1000 -510 {lab=integ_p}
N 1000 -420 1000 -390 {lab=VSS}
N 1250 -480 1250 -510 {lab=integ_n}
N 1250 -420 1250 -390 {lab=VSS}
N 1620 -780 1620 -810 {lab=inp_hold}
N 1580 -750 1540 -750 {lab=SAMPLE}
N 1620 -720 1620 -690 {lab=INP}
N 1620 -750 1660 -750 {lab=VSS}
N 1600 -480 1600 -510 {lab=inp_hold}
N 1600 -420 1600 -390 {lab=VSS}
N 1900 -480 1900 -510 {lab=inp_hold}
N 1900 -420 1900 -390 {lab=VSS}
N 1880 -440 1850 -440 {lab=VSS}
N 120 -120 120 -90 {lab=latch_p}
N 80 -150 40 -150 {lab=latch_n}
N 120 -180 120 -210 {lab=integ_p}
N 120 -150 160 -150 {lab=VDD}
N 570 -120 570 -90 {lab=latch_n}
N 530 -150 490 -150 {lab=latch_p}
N 570 -180 570 -210 {lab=integ_n}
N 570 -150 610 -150 {lab=VDD}
N 120 120 120 90 {lab=latch_p}
N 80 150 40 150 {lab=latch_n}
N 120 180 120 210 {lab=VSS}
N 120 150 160 150 {lab=VSS}
N 570 120 570 90 {lab=latch_n}
N 530 150 490 150 {lab=latch_p}
N 570 180 570 210 {lab=VSS}
N 570 150 610 150 {lab=VSS}
N 1020 120 1020 90 {lab=integ_p}
N 980 150 940 150 {lab=clock_bar}
N 1020 180 1020 210 {lab=VSS}
N 1020 150 1060 150 {lab=VSS}
N 1320 120 1320 90 {lab=integ_n}
N 1280 150 1240 150 {lab=clock_bar}
N 1320 180 1320 210 {lab=VSS}
N 1320 150 1360 150 {lab=VSS}
N 1620 120 1620 90 {lab=latch_p}
N 1580 150 1540 150 {lab=clock_bar}
N 1620 180 1620 210 {lab=VSS}
N 1620 150 1660 150 {lab=VSS}
N 1920 120 1920 90 {lab=latch_n}
N 1880 150 1840 150 {lab=clock_bar}
N 1920 180 1920 210 {lab=VSS}
N 1920 150 1960 150 {lab=VSS}
N 120 420 120 390 {lab=reset_n}
N 80 450 40 450 {lab=latch_p}
N 120 480 120 510 {lab=VSS}
N 120 450 160 450 {lab=VSS}
N 570 420 570 390 {lab=set_n}
N 530 450 490 450 {lab=latch_n}
N 570 480 570 510 {lab=VSS}
N 570 450 610 450 {lab=VSS}
N 1020 480 1020 510 {lab=reset_n}
N 980 450 940 450 {lab=CLK}
N 1020 420 1020 390 {lab=VDD}
N 1020 450 1060 450 {lab=VDD}
N 1320 480 1320 510 {lab=set_n}
N 1280 450 1240 450 {lab=CLK}
N 1320 420 1320 390 {lab=VDD}
N 1320 450 1360 450 {lab=VDD}
N 1620 480 1620 510 {lab=reset_n}
N 1580 450 1540 450 {lab=set_n}
N 1620 420 1620 390 {lab=VDD}
N 1620 450 1660 450 {lab=VDD}
N 1920 480 1920 510 {lab=set_n}
N 1880 450 1840 450 {lab=reset_n}
N 1920 420 1920 390 {lab=VDD}
N 1920 450 1960 450 {lab=VDD}
N 140 780 110 780 {lab=set_n}
N 140 820 110 820 {lab=out_bar}
N 260 800 290 800 {lab=OUT}
N 540 780 510 780 {lab=reset_n}
N 540 820 510 820 {lab=OUT}
N 660 800 690 800 {lab=out_bar}
N 2320 -780 2320 -810 {lab=VDD}
N 2280 -750 2240 -750 {lab=VSS}
N 2320 -720 2320 -690 {lab=well_mid}
N 2320 -750 2360 -750 {lab=VDD}
N 2320 -480 2320 -510 {lab=well_mid}
N 2280 -450 2240 -450 {lab=VSS}
N 2320 -420 2320 -390 {lab=pair_well}
N 2320 -450 2360 -450 {lab=VDD}
N 2670 -480 2670 -510 {lab=pair_well}
N 2630 -450 2590 -450 {lab=VSS}
N 2670 -420 2670 -390 {lab=pair_well}
N 2670 -450 2710 -450 {lab=pair_well}
C {devices/iopin.sym} -800 -1060 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -800 -1020 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -800 -980 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -800 -940 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/ipin.sym} -800 -900 0 0 {name=p5 lab=CLK sim_pinnumber=5}
C {devices/ipin.sym} -800 -860 0 0 {name=p7 lab=SAMPLE sim_pinnumber=6}
C {devices/opin.sym} -800 -820 0 0 {name=p6 lab=OUT sim_pinnumber=7}
C {devices/lab_pin.sym} -470 -750 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -330 -750 0 1 {name=l2 sig_type=std_logic lab=clock_bar}
C {sky130_stdcells/inv_1.sym} -400 -750 0 0 {name=XCLKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -490 -570 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -490 -530 0 0 {name=l4 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} -490 -490 0 0 {name=l5 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} -310 -530 0 1 {name=l6 sig_type=std_logic lab=tail_gate}
C {sky130_stdcells/nand3_1.sym} -400 -530 0 0 {name=XTAIL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 -690 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 -750 0 0 {name=l8 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -750 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -750 0 0 {name=MT
L=6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -810 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 490 -750 0 0 {name=l12 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 570 -690 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 -750 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -750 0 0 {name=MTR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l15 sig_type=std_logic lab=integ_p}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l16 sig_type=std_logic lab=inp_hold}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 -450 0 1 {name=l18 sig_type=std_logic lab=pair_well}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MP1
L=2
W=72
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -390 0 1 {name=l19 sig_type=std_logic lab=integ_n}
C {devices/lab_pin.sym} 490 -450 0 0 {name=l20 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 570 -510 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 610 -450 0 1 {name=l22 sig_type=std_logic lab=pair_well}
C {sky130_fd_pr/pfet_01v8.sym} 550 -450 0 0 {name=MP2
L=2
W=72
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l23 sig_type=std_logic lab=integ_p}
C {devices/lab_pin.sym} 1000 -390 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -450 0 0 {name=CP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -510 0 1 {name=l25 sig_type=std_logic lab=integ_n}
C {devices/lab_pin.sym} 1250 -390 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -450 0 0 {name=CN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -810 0 1 {name=l27 sig_type=std_logic lab=inp_hold}
C {devices/lab_pin.sym} 1540 -750 0 0 {name=l28 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 1620 -690 0 1 {name=l29 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1660 -750 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -750 0 0 {name=MS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -510 0 1 {name=l31 sig_type=std_logic lab=inp_hold}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -450 0 0 {name=CH model=cap_mim_m3_1 W=1.6 L=1.6 MF=1025 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -510 0 1 {name=l33 sig_type=std_logic lab=inp_hold}
C {devices/lab_pin.sym} 1900 -390 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1850 -440 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l36 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l37 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l38 sig_type=std_logic lab=integ_p}
C {devices/lab_pin.sym} 160 -150 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=ML1
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l40 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 490 -150 0 0 {name=l41 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 570 -210 0 1 {name=l42 sig_type=std_logic lab=integ_n}
C {devices/lab_pin.sym} 610 -150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -150 0 0 {name=ML2
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 90 0 1 {name=l44 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 40 150 0 0 {name=l45 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 210 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MN1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 90 0 1 {name=l48 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 490 150 0 0 {name=l49 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 570 210 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=MN2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l52 sig_type=std_logic lab=integ_p}
C {devices/lab_pin.sym} 940 150 0 0 {name=l53 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MR1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l56 sig_type=std_logic lab=integ_n}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l57 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MR2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l60 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l61 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MR3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l64 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l65 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MR4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 390 0 1 {name=l68 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 40 450 0 0 {name=l69 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 510 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 450 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 390 0 1 {name=l72 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 490 450 0 0 {name=l73 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 570 510 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 450 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 450 0 0 {name=MB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l76 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 940 450 0 0 {name=l77 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MPR1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l80 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 450 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 450 0 0 {name=MPR2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l84 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l85 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MKR
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l88 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l89 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 450 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 450 0 0 {name=MKS
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 110 780 0 0 {name=l92 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 110 820 0 0 {name=l93 sig_type=std_logic lab=out_bar}
C {devices/lab_pin.sym} 290 800 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {sky130_stdcells/nand2_1.sym} 200 800 0 0 {name=XOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 780 0 0 {name=l95 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 510 820 0 0 {name=l96 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 690 800 0 1 {name=l97 sig_type=std_logic lab=out_bar}
C {sky130_stdcells/nand2_1.sym} 600 800 0 0 {name=XOUTB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 -810 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 -750 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -690 0 1 {name=l100 sig_type=std_logic lab=well_mid}
C {devices/lab_pin.sym} 2360 -750 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -750 0 0 {name=MWR1
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=l102 sig_type=std_logic lab=well_mid}
C {devices/lab_pin.sym} 2240 -450 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l104 sig_type=std_logic lab=pair_well}
C {devices/lab_pin.sym} 2360 -450 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -450 0 0 {name=MWR2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2670 -510 0 1 {name=l106 sig_type=std_logic lab=pair_well}
C {devices/lab_pin.sym} 2590 -450 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 -390 0 1 {name=l108 sig_type=std_logic lab=pair_well}
C {devices/lab_pin.sym} 2710 -450 0 1 {name=l109 sig_type=std_logic lab=pair_well}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -450 0 0 {name=MWC
L=8
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
