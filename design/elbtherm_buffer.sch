v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, vsg about 0.6 v at 100 na} 70 -538 0 0 0.25 0.25 {}
T {tail unit, five for 500 na} 520 -538 0 0 0.25 0.25 {}
T {tail unit} 970 -538 0 0 0.25 0.25 {}
T {tail unit} 1420 -538 0 0 0.25 0.25 {}
T {tail unit} 1870 -538 0 0 0.25 0.25 {}
T {tail unit} 2320 -538 0 0 0.25 0.25 {}
T {64/1 on 4 um fingers for weak inversion, offset sigma about 1 mv} 70 -138 0 0 0.25 0.25 {}
T {matches mp1, gate on vout for the follower} 520 -138 0 0 0.25 0.25 {}
T {pfet_01v8, not lvt: an lvt pair leaves mp1 near triode at vin 0.15 v, fs and 70 c} 0 -60 0 0 0.25 0.25 {}
T {pair well on tail drops the body effect, so the tail stays saturated at vin 0.5 v on 1.62 v} 0 -35 0 0 0.25 0.25 {}
T {weak inversion, so mn2 stays near saturation down to vout 0.09 v (3 ut at 70 c, sf)} 70 262 0 0 0.25 0.25 {}
T {matches mn1} 520 262 0 0 0.25 0.25 {}
T {1 pf, stable with the dac released} 1030 262 0 0 0.25 0.25 {}
N 20 -520 20 -490 {lab=IBIAS}
N -20 -550 -60 -550 {lab=IBIAS}
N 20 -580 20 -610 {lab=VDD}
N 20 -550 60 -550 {lab=VDD}
N 470 -520 470 -490 {lab=tail}
N 430 -550 390 -550 {lab=IBIAS}
N 470 -580 470 -610 {lab=VDD}
N 470 -550 510 -550 {lab=VDD}
N 920 -520 920 -490 {lab=tail}
N 880 -550 840 -550 {lab=IBIAS}
N 920 -580 920 -610 {lab=VDD}
N 920 -550 960 -550 {lab=VDD}
N 1370 -520 1370 -490 {lab=tail}
N 1330 -550 1290 -550 {lab=IBIAS}
N 1370 -580 1370 -610 {lab=VDD}
N 1370 -550 1410 -550 {lab=VDD}
N 1820 -520 1820 -490 {lab=tail}
N 1780 -550 1740 -550 {lab=IBIAS}
N 1820 -580 1820 -610 {lab=VDD}
N 1820 -550 1860 -550 {lab=VDD}
N 2270 -520 2270 -490 {lab=tail}
N 2230 -550 2190 -550 {lab=IBIAS}
N 2270 -580 2270 -610 {lab=VDD}
N 2270 -550 2310 -550 {lab=VDD}
N 20 -120 20 -90 {lab=mirror}
N -20 -150 -60 -150 {lab=VIN}
N 20 -180 20 -210 {lab=tail}
N 20 -150 60 -150 {lab=tail}
N 470 -120 470 -90 {lab=VOUT}
N 430 -150 390 -150 {lab=VOUT}
N 470 -180 470 -210 {lab=tail}
N 470 -150 510 -150 {lab=tail}
N 20 220 20 190 {lab=mirror}
N -20 250 -60 250 {lab=mirror}
N 20 280 20 310 {lab=VSS}
N 20 250 60 250 {lab=VSS}
N 470 220 470 190 {lab=VOUT}
N 430 250 390 250 {lab=mirror}
N 470 280 470 310 {lab=VSS}
N 470 250 510 250 {lab=VSS}
N 1000 220 1000 190 {lab=VOUT}
N 1000 280 1000 310 {lab=VSS}
C {devices/iopin.sym} -700 -860 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -700 -820 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -700 -780 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/ipin.sym} -700 -740 0 0 {name=p4 lab=VIN sim_pinnumber=4}
C {devices/opin.sym} -700 -700 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -60 -550 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -550 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=MB
L=8
W=2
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
C {devices/lab_pin.sym} 470 -490 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 390 -550 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 470 -610 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 510 -550 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -550 0 0 {name=MT1
L=8
W=2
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
C {devices/lab_pin.sym} 920 -490 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 840 -550 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -550 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -550 0 0 {name=MT2
L=8
W=2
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
C {devices/lab_pin.sym} 1370 -490 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1290 -550 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1370 -610 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -550 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -550 0 0 {name=MT3
L=8
W=2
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
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1740 -550 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 -550 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -550 0 0 {name=MT4
L=8
W=2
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
C {devices/lab_pin.sym} 2270 -490 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2190 -550 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2270 -610 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2310 -550 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -550 0 0 {name=MT5
L=8
W=2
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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l26 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1
L=1
W=64
nf=16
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
C {devices/lab_pin.sym} 470 -90 0 1 {name=l29 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 390 -150 0 0 {name=l30 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 470 -210 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 510 -150 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=MP2
L=1
W=64
nf=16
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -60 250 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 310 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1
L=4
W=64
nf=16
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
C {devices/lab_pin.sym} 470 190 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 390 250 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 470 310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MN2
L=4
W=64
nf=16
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
C {devices/lab_pin.sym} 1000 190 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
