v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -1360 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {devices/ipin.sym} -400 -1280 0 0 {name=p4 lab=VREFP sim_pinnumber=4}
C {devices/ipin.sym} -400 -1240 0 0 {name=p5 lab=VREFN sim_pinnumber=5}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=TOP sim_pinnumber=6}
C {devices/ipin.sym} -400 -1160 0 0 {name=p7 lab=SAMPLE sim_pinnumber=7}
C {devices/ipin.sym} -400 -1120 0 0 {name=p8 lab=SAMPLE_TOP sim_pinnumber=8}
C {devices/ipin.sym} -400 -1080 0 0 {name=p9 lab=D9 sim_pinnumber=9}
C {devices/ipin.sym} -400 -1040 0 0 {name=p10 lab=D8 sim_pinnumber=10}
C {devices/ipin.sym} -400 -1000 0 0 {name=p11 lab=D7 sim_pinnumber=11}
C {devices/ipin.sym} -400 -960 0 0 {name=p12 lab=D6 sim_pinnumber=12}
C {devices/ipin.sym} -400 -920 0 0 {name=p13 lab=D5 sim_pinnumber=13}
C {devices/ipin.sym} -400 -880 0 0 {name=p14 lab=D4 sim_pinnumber=14}
C {devices/ipin.sym} -400 -840 0 0 {name=p15 lab=D3 sim_pinnumber=15}
C {devices/ipin.sym} -400 -800 0 0 {name=p16 lab=D2 sim_pinnumber=16}
C {devices/ipin.sym} -400 -760 0 0 {name=p17 lab=D1 sim_pinnumber=17}
C {devices/ipin.sym} -400 -720 0 0 {name=p18 lab=D0 sim_pinnumber=18}
C {devices/opin.sym} -400 -680 0 0 {name=p19 lab=TOP_ON sim_pinnumber=19}
T {sample sequence} -140 -1800 0 0 0.5 0.5 {}
C {sky130_stdcells/buf_1.sym} -100 -1700 0 0 {name=xtop_drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -140 -1700 0 0 {name=l20 sig_type=std_logic lab=SAMPLE_TOP}
C {devices/lab_pin.sym} -60 -1700 0 1 {name=l21 sig_type=std_logic lab=TOP_ON}
T {buf_1: one stage, so the top plate opens first} 100 -1710 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -100 -1540 0 0 {name=xsample_delay0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -1540 0 1 {name=l24 sig_type=std_logic lab=sample_delay1}
C {devices/lab_pin.sym} -140 -1540 0 0 {name=l25 sig_type=std_logic lab=SAMPLE}
N -60 -1540 80 -1540 {lab=sample_delay1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 120 -1540 0 0 {name=xsample_delay1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -1540 0 1 {name=l28 sig_type=std_logic lab=sample_delay2}
N 160 -1540 300 -1540 {lab=sample_delay2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 340 -1540 0 0 {name=xsample_delay2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 -1540 0 1 {name=l31 sig_type=std_logic lab=sample_late}
C {sky130_stdcells/buf_2.sym} 2680 -1540 0 0 {name=xsample_drive VGND=VSS VNB=VSS VPB=sample_supply VPWR=sample_supply prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 -1540 0 0 {name=l60 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 2720 -1540 0 1 {name=l61 sig_type=std_logic lab=sample_on}
T {buf_2: 34 um of vin switch gates} 2900 -1550 0 0 0.3 0.3 {}
T {3 delay cells: the vin switches open 0.8 ns (ff) to 1.7 ns (ss) after the top switch, and the references close 1.0 to 2.5 ns later} -140 -1430 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -100 -1280 0 0 {name=xhold_delay0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -1280 0 1 {name=l65 sig_type=std_logic lab=hold_delay1}
C {devices/lab_pin.sym} -140 -1280 0 0 {name=l66 sig_type=std_logic lab=sample_on}
N -60 -1280 80 -1280 {lab=hold_delay1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 120 -1280 0 0 {name=xhold_delay1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -1280 0 1 {name=l69 sig_type=std_logic lab=hold_delay2}
N 160 -1280 300 -1280 {lab=hold_delay2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 340 -1280 0 0 {name=xhold_delay2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 -1280 0 1 {name=l72 sig_type=std_logic lab=hold_late}
C {sky130_stdcells/or2_2.sym} 2700 -1260 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 -1280 0 0 {name=l101 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 2640 -1240 0 0 {name=l102 sig_type=std_logic lab=hold_late}
C {devices/lab_pin.sym} 2760 -1260 0 1 {name=l103 sig_type=std_logic lab=hold}
T {or2_2: hold drives 21 gate inputs} 2900 -1270 0 0 0.3 0.3 {}
T {the same again from sample_on: the reference switches close one bbm step after the vin switches open} -140 -1170 0 0 0.3 0.3 {}
T {hold rises with sample, so the reference switches open before sample_on closes the vin switches} -140 -1145 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -1400 0 0 {name=M_top
L=0.15
W=1.0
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
body=VSS
}
N 3620 -1430 3620 -1450 {lab=TOP}
C {devices/lab_pin.sym} 3620 -1450 0 1 {name=l109 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 3580 -1400 0 0 {name=l110 sig_type=std_logic lab=TOP_ON}
N 3620 -1370 3620 -1350 {lab=VREFN}
C {devices/lab_pin.sym} 3620 -1350 0 1 {name=l112 sig_type=std_logic lab=VREFN}
T {1/0.15: top plate to vrefn while sample_top is high} 3740 -1440 0 0 0.3 0.3 {}
T {kept small for its injection, -0.14 mV on top at tt, a constant the trim removes} 3740 -1415 0 0 0.3 0.3 {}
T {capacitor array} -140 -850 0 0 0.5 0.5 {}
T {unit 1.6 x 1.6 um mim, 6.125 fF, so c_dac is 1024 units or 6.27 pF at tt} -140 -800 0 0 0.3 0.3 {}
T {capm.1 allows 1 um but magic's pcell stops at 2 um, so the array must be drawn by hand} -140 -775 0 0 0.3 0.3 {}
T {c0 (capm, the top plate) goes to top on every device, c1 (met3) to the bottom plate} -140 -750 0 0 0.3 0.3 {}
T {each bit is one device with m equal to its weight, so its copies share one mismatch draw} -140 -725 0 0 0.3 0.3 {}
T {switches are 0.5 um per 16 units for equal tau, and the minimum 0.42 um below weight 16} -140 -700 0 0 0.3 0.3 {}
T {bit 9} -140 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=C9 model=cap_mim_m3_1 W=1.6 L=1.6 MF=512 spiceprefix=X}
N 0 -510 0 -530 {lab=TOP}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l130 sig_type=std_logic lab=TOP}
N 0 -450 0 -430 {lab=bottom9}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l132 sig_type=std_logic lab=bottom9}
T {512 units (m=512), weight 512} 200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -320 0 0 {name=M_vin9
L=0.15
W=16.0
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 20 -350 20 -370 {lab=bottom9}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l136 sig_type=std_logic lab=bottom9}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l137 sig_type=std_logic lab=sample_on}
N 20 -290 20 -270 {lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l139 sig_type=std_logic lab=VIN}
T {16/0.15 nf=4: 0.5 um per 16 units, equal tau} 200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -160 0 0 {name=M_vrefp9
L=0.15
W=16.0
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 20 -190 20 -210 {lab=bottom9}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l143 sig_type=std_logic lab=bottom9}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l144 sig_type=std_logic lab=vrefp_on9}
N 20 -130 20 -110 {lab=VREFP}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l146 sig_type=std_logic lab=VREFP}
T {16/0.15 nf=4: 0.5 um per 16 units, equal tau} 200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=M_vrefn9
L=0.15
W=16.0
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 20 -30 20 -50 {lab=bottom9}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l150 sig_type=std_logic lab=bottom9}
C {devices/lab_pin.sym} -20 0 0 0 {name=l151 sig_type=std_logic lab=vrefn_on9}
N 20 30 20 50 {lab=VREFN}
C {devices/lab_pin.sym} 20 50 0 1 {name=l153 sig_type=std_logic lab=VREFN}
T {16/0.15 nf=4: 0.5 um per 16 units, equal tau} 200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 160 0 0 {name=xinvert9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 160 0 0 {name=l156 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 40 160 0 1 {name=l157 sig_type=std_logic lab=dn9}
C {sky130_stdcells/nor3_1.sym} 0 300 0 0 {name=xdrive_p9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 260 0 0 {name=l159 sig_type=std_logic lab=dn9}
C {devices/lab_pin.sym} -60 300 0 0 {name=l160 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -60 340 0 0 {name=l161 sig_type=std_logic lab=vrefn_on9}
C {devices/lab_pin.sym} 60 300 0 1 {name=l162 sig_type=std_logic lab=vrefp_on9}
C {sky130_stdcells/nor3_1.sym} 0 460 0 0 {name=xdrive_n9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 420 0 0 {name=l164 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} -60 460 0 0 {name=l165 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -60 500 0 0 {name=l166 sig_type=std_logic lab=vrefp_on9}
C {devices/lab_pin.sym} 60 460 0 1 {name=l167 sig_type=std_logic lab=vrefn_on9}
T {nor3_1 drives the gate, under 40 fF} 200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 320 405 0 0 0.3 0.3 {}
T {bit 8} 860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -480 0 0 {name=C8 model=cap_mim_m3_1 W=1.6 L=1.6 MF=256 spiceprefix=X}
N 1000 -510 1000 -530 {lab=TOP}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l190 sig_type=std_logic lab=TOP}
N 1000 -450 1000 -430 {lab=bottom8}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l192 sig_type=std_logic lab=bottom8}
T {256 units (m=256), weight 256} 1200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -320 0 0 {name=M_vin8
L=0.15
W=8.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 1020 -350 1020 -370 {lab=bottom8}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l196 sig_type=std_logic lab=bottom8}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l197 sig_type=std_logic lab=sample_on}
N 1020 -290 1020 -270 {lab=VIN}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l199 sig_type=std_logic lab=VIN}
T {8/0.15 nf=2: 0.5 um per 16 units, equal tau} 1200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -160 0 0 {name=M_vrefp8
L=0.15
W=8.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 1020 -190 1020 -210 {lab=bottom8}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l203 sig_type=std_logic lab=bottom8}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l204 sig_type=std_logic lab=vrefp_on8}
N 1020 -130 1020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l206 sig_type=std_logic lab=VREFP}
T {8/0.15 nf=2: 0.5 um per 16 units, equal tau} 1200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 0 0 0 {name=M_vrefn8
L=0.15
W=8.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=VSS
}
N 1020 -30 1020 -50 {lab=bottom8}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l210 sig_type=std_logic lab=bottom8}
C {devices/lab_pin.sym} 980 0 0 0 {name=l211 sig_type=std_logic lab=vrefn_on8}
N 1020 30 1020 50 {lab=VREFN}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l213 sig_type=std_logic lab=VREFN}
T {8/0.15 nf=2: 0.5 um per 16 units, equal tau} 1200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1000 160 0 0 {name=xinvert8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 160 0 0 {name=l216 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1040 160 0 1 {name=l217 sig_type=std_logic lab=dn8}
C {sky130_stdcells/nor3_1.sym} 1000 300 0 0 {name=xdrive_p8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 260 0 0 {name=l219 sig_type=std_logic lab=dn8}
C {devices/lab_pin.sym} 940 300 0 0 {name=l220 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 940 340 0 0 {name=l221 sig_type=std_logic lab=vrefn_on8}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l222 sig_type=std_logic lab=vrefp_on8}
C {sky130_stdcells/nor3_1.sym} 1000 460 0 0 {name=xdrive_n8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 420 0 0 {name=l224 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 940 460 0 0 {name=l225 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 940 500 0 0 {name=l226 sig_type=std_logic lab=vrefp_on8}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l227 sig_type=std_logic lab=vrefn_on8}
T {nor3_1 drives the gate, under 40 fF} 1200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 1320 405 0 0 0.3 0.3 {}
T {bit 7} 1860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -480 0 0 {name=C7 model=cap_mim_m3_1 W=1.6 L=1.6 MF=128 spiceprefix=X}
N 2000 -510 2000 -530 {lab=TOP}
C {devices/lab_pin.sym} 2000 -530 0 1 {name=l250 sig_type=std_logic lab=TOP}
N 2000 -450 2000 -430 {lab=bottom7}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l252 sig_type=std_logic lab=bottom7}
T {128 units (m=128), weight 128} 2200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -320 0 0 {name=M_vin7
L=0.15
W=4.0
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
body=VSS
}
N 2020 -350 2020 -370 {lab=bottom7}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l256 sig_type=std_logic lab=bottom7}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l257 sig_type=std_logic lab=sample_on}
N 2020 -290 2020 -270 {lab=VIN}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l259 sig_type=std_logic lab=VIN}
T {4/0.15 nf=1: 0.5 um per 16 units, equal tau} 2200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -160 0 0 {name=M_vrefp7
L=0.15
W=4.0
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
body=VSS
}
N 2020 -190 2020 -210 {lab=bottom7}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l263 sig_type=std_logic lab=bottom7}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l264 sig_type=std_logic lab=vrefp_on7}
N 2020 -130 2020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l266 sig_type=std_logic lab=VREFP}
T {4/0.15 nf=1: 0.5 um per 16 units, equal tau} 2200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 0 0 0 {name=M_vrefn7
L=0.15
W=4.0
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
body=VSS
}
N 2020 -30 2020 -50 {lab=bottom7}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l270 sig_type=std_logic lab=bottom7}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l271 sig_type=std_logic lab=vrefn_on7}
N 2020 30 2020 50 {lab=VREFN}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l273 sig_type=std_logic lab=VREFN}
T {4/0.15 nf=1: 0.5 um per 16 units, equal tau} 2200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 2000 160 0 0 {name=xinvert7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 160 0 0 {name=l276 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 2040 160 0 1 {name=l277 sig_type=std_logic lab=dn7}
C {sky130_stdcells/nor3_1.sym} 2000 300 0 0 {name=xdrive_p7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l279 sig_type=std_logic lab=dn7}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l280 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l281 sig_type=std_logic lab=vrefn_on7}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l282 sig_type=std_logic lab=vrefp_on7}
C {sky130_stdcells/nor3_1.sym} 2000 460 0 0 {name=xdrive_n7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 420 0 0 {name=l284 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1940 460 0 0 {name=l285 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l286 sig_type=std_logic lab=vrefp_on7}
C {devices/lab_pin.sym} 2060 460 0 1 {name=l287 sig_type=std_logic lab=vrefn_on7}
T {nor3_1 drives the gate, under 40 fF} 2200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 2320 405 0 0 0.3 0.3 {}
T {bit 6} 2860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -480 0 0 {name=C6 model=cap_mim_m3_1 W=1.6 L=1.6 MF=64 spiceprefix=X}
N 3000 -510 3000 -530 {lab=TOP}
C {devices/lab_pin.sym} 3000 -530 0 1 {name=l310 sig_type=std_logic lab=TOP}
N 3000 -450 3000 -430 {lab=bottom6}
C {devices/lab_pin.sym} 3000 -430 0 1 {name=l312 sig_type=std_logic lab=bottom6}
T {64 units (m=64), weight 64} 3200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 -320 0 0 {name=M_vin6
L=0.15
W=2.0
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
body=VSS
}
N 3020 -350 3020 -370 {lab=bottom6}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l316 sig_type=std_logic lab=bottom6}
C {devices/lab_pin.sym} 2980 -320 0 0 {name=l317 sig_type=std_logic lab=sample_on}
N 3020 -290 3020 -270 {lab=VIN}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l319 sig_type=std_logic lab=VIN}
T {2/0.15 nf=1: 0.5 um per 16 units, equal tau} 3200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 -160 0 0 {name=M_vrefp6
L=0.15
W=2.0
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
body=VSS
}
N 3020 -190 3020 -210 {lab=bottom6}
C {devices/lab_pin.sym} 3020 -210 0 1 {name=l323 sig_type=std_logic lab=bottom6}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l324 sig_type=std_logic lab=vrefp_on6}
N 3020 -130 3020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l326 sig_type=std_logic lab=VREFP}
T {2/0.15 nf=1: 0.5 um per 16 units, equal tau} 3200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 0 0 0 {name=M_vrefn6
L=0.15
W=2.0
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
body=VSS
}
N 3020 -30 3020 -50 {lab=bottom6}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l330 sig_type=std_logic lab=bottom6}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l331 sig_type=std_logic lab=vrefn_on6}
N 3020 30 3020 50 {lab=VREFN}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l333 sig_type=std_logic lab=VREFN}
T {2/0.15 nf=1: 0.5 um per 16 units, equal tau} 3200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 3000 160 0 0 {name=xinvert6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 160 0 0 {name=l336 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 3040 160 0 1 {name=l337 sig_type=std_logic lab=dn6}
C {sky130_stdcells/nor3_1.sym} 3000 300 0 0 {name=xdrive_p6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 260 0 0 {name=l339 sig_type=std_logic lab=dn6}
C {devices/lab_pin.sym} 2940 300 0 0 {name=l340 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2940 340 0 0 {name=l341 sig_type=std_logic lab=vrefn_on6}
C {devices/lab_pin.sym} 3060 300 0 1 {name=l342 sig_type=std_logic lab=vrefp_on6}
C {sky130_stdcells/nor3_1.sym} 3000 460 0 0 {name=xdrive_n6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 420 0 0 {name=l344 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 2940 460 0 0 {name=l345 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2940 500 0 0 {name=l346 sig_type=std_logic lab=vrefp_on6}
C {devices/lab_pin.sym} 3060 460 0 1 {name=l347 sig_type=std_logic lab=vrefn_on6}
T {nor3_1 drives the gate, under 40 fF} 3200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 3320 405 0 0 0.3 0.3 {}
T {bit 5} 3860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -480 0 0 {name=C5 model=cap_mim_m3_1 W=1.6 L=1.6 MF=32 spiceprefix=X}
N 4000 -510 4000 -530 {lab=TOP}
C {devices/lab_pin.sym} 4000 -530 0 1 {name=l370 sig_type=std_logic lab=TOP}
N 4000 -450 4000 -430 {lab=bottom5}
C {devices/lab_pin.sym} 4000 -430 0 1 {name=l372 sig_type=std_logic lab=bottom5}
T {32 units (m=32), weight 32} 4200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 -320 0 0 {name=M_vin5
L=0.15
W=1.0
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
body=VSS
}
N 4020 -350 4020 -370 {lab=bottom5}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l376 sig_type=std_logic lab=bottom5}
C {devices/lab_pin.sym} 3980 -320 0 0 {name=l377 sig_type=std_logic lab=sample_on}
N 4020 -290 4020 -270 {lab=VIN}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l379 sig_type=std_logic lab=VIN}
T {1/0.15 nf=1: 0.5 um per 16 units, equal tau} 4200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 -160 0 0 {name=M_vrefp5
L=0.15
W=1.0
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
body=VSS
}
N 4020 -190 4020 -210 {lab=bottom5}
C {devices/lab_pin.sym} 4020 -210 0 1 {name=l383 sig_type=std_logic lab=bottom5}
C {devices/lab_pin.sym} 3980 -160 0 0 {name=l384 sig_type=std_logic lab=vrefp_on5}
N 4020 -130 4020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l386 sig_type=std_logic lab=VREFP}
T {1/0.15 nf=1: 0.5 um per 16 units, equal tau} 4200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 0 0 0 {name=M_vrefn5
L=0.15
W=1.0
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
body=VSS
}
N 4020 -30 4020 -50 {lab=bottom5}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l390 sig_type=std_logic lab=bottom5}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l391 sig_type=std_logic lab=vrefn_on5}
N 4020 30 4020 50 {lab=VREFN}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l393 sig_type=std_logic lab=VREFN}
T {1/0.15 nf=1: 0.5 um per 16 units, equal tau} 4200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 4000 160 0 0 {name=xinvert5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3960 160 0 0 {name=l396 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 4040 160 0 1 {name=l397 sig_type=std_logic lab=dn5}
C {sky130_stdcells/nor3_1.sym} 4000 300 0 0 {name=xdrive_p5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3940 260 0 0 {name=l399 sig_type=std_logic lab=dn5}
C {devices/lab_pin.sym} 3940 300 0 0 {name=l400 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3940 340 0 0 {name=l401 sig_type=std_logic lab=vrefn_on5}
C {devices/lab_pin.sym} 4060 300 0 1 {name=l402 sig_type=std_logic lab=vrefp_on5}
C {sky130_stdcells/nor3_1.sym} 4000 460 0 0 {name=xdrive_n5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3940 420 0 0 {name=l404 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 3940 460 0 0 {name=l405 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3940 500 0 0 {name=l406 sig_type=std_logic lab=vrefp_on5}
C {devices/lab_pin.sym} 4060 460 0 1 {name=l407 sig_type=std_logic lab=vrefn_on5}
T {nor3_1 drives the gate, under 40 fF} 4200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 4320 405 0 0 0.3 0.3 {}
T {bit 4} 4860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -480 0 0 {name=C4 model=cap_mim_m3_1 W=1.6 L=1.6 MF=16 spiceprefix=X}
N 5000 -510 5000 -530 {lab=TOP}
C {devices/lab_pin.sym} 5000 -530 0 1 {name=l430 sig_type=std_logic lab=TOP}
N 5000 -450 5000 -430 {lab=bottom4}
C {devices/lab_pin.sym} 5000 -430 0 1 {name=l432 sig_type=std_logic lab=bottom4}
T {16 units (m=16), weight 16} 5200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5000 -320 0 0 {name=M_vin4
L=0.15
W=0.5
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
body=VSS
}
N 5020 -350 5020 -370 {lab=bottom4}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=l436 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 4980 -320 0 0 {name=l437 sig_type=std_logic lab=sample_on}
N 5020 -290 5020 -270 {lab=VIN}
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l439 sig_type=std_logic lab=VIN}
T {0.5/0.15 nf=1: 0.5 um per 16 units, equal tau} 5200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5000 -160 0 0 {name=M_vrefp4
L=0.15
W=0.5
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
body=VSS
}
N 5020 -190 5020 -210 {lab=bottom4}
C {devices/lab_pin.sym} 5020 -210 0 1 {name=l443 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 4980 -160 0 0 {name=l444 sig_type=std_logic lab=vrefp_on4}
N 5020 -130 5020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 5020 -110 0 1 {name=l446 sig_type=std_logic lab=VREFP}
T {0.5/0.15 nf=1: 0.5 um per 16 units, equal tau} 5200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5000 0 0 0 {name=M_vrefn4
L=0.15
W=0.5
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
body=VSS
}
N 5020 -30 5020 -50 {lab=bottom4}
C {devices/lab_pin.sym} 5020 -50 0 1 {name=l450 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l451 sig_type=std_logic lab=vrefn_on4}
N 5020 30 5020 50 {lab=VREFN}
C {devices/lab_pin.sym} 5020 50 0 1 {name=l453 sig_type=std_logic lab=VREFN}
T {0.5/0.15 nf=1: 0.5 um per 16 units, equal tau} 5200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 5000 160 0 0 {name=xinvert4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4960 160 0 0 {name=l456 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 5040 160 0 1 {name=l457 sig_type=std_logic lab=dn4}
C {sky130_stdcells/nor3_1.sym} 5000 300 0 0 {name=xdrive_p4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4940 260 0 0 {name=l459 sig_type=std_logic lab=dn4}
C {devices/lab_pin.sym} 4940 300 0 0 {name=l460 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4940 340 0 0 {name=l461 sig_type=std_logic lab=vrefn_on4}
C {devices/lab_pin.sym} 5060 300 0 1 {name=l462 sig_type=std_logic lab=vrefp_on4}
C {sky130_stdcells/nor3_1.sym} 5000 460 0 0 {name=xdrive_n4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4940 420 0 0 {name=l464 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4940 460 0 0 {name=l465 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4940 500 0 0 {name=l466 sig_type=std_logic lab=vrefp_on4}
C {devices/lab_pin.sym} 5060 460 0 1 {name=l467 sig_type=std_logic lab=vrefn_on4}
T {nor3_1 drives the gate, under 40 fF} 5200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 5320 405 0 0 0.3 0.3 {}
T {bit 3} 5860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -480 0 0 {name=C3 model=cap_mim_m3_1 W=1.6 L=1.6 MF=8 spiceprefix=X}
N 6000 -510 6000 -530 {lab=TOP}
C {devices/lab_pin.sym} 6000 -530 0 1 {name=l490 sig_type=std_logic lab=TOP}
N 6000 -450 6000 -430 {lab=bottom3}
C {devices/lab_pin.sym} 6000 -430 0 1 {name=l492 sig_type=std_logic lab=bottom3}
T {8 units (m=8), weight 8} 6200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6000 -320 0 0 {name=M_vin3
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
body=VSS
}
N 6020 -350 6020 -370 {lab=bottom3}
C {devices/lab_pin.sym} 6020 -370 0 1 {name=l496 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 5980 -320 0 0 {name=l497 sig_type=std_logic lab=sample_on}
N 6020 -290 6020 -270 {lab=VIN}
C {devices/lab_pin.sym} 6020 -270 0 1 {name=l499 sig_type=std_logic lab=VIN}
T {0.42/0.15 nf=1: minimum width} 6200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6000 -160 0 0 {name=M_vrefp3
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
body=VSS
}
N 6020 -190 6020 -210 {lab=bottom3}
C {devices/lab_pin.sym} 6020 -210 0 1 {name=l503 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 5980 -160 0 0 {name=l504 sig_type=std_logic lab=vrefp_on3}
N 6020 -130 6020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 6020 -110 0 1 {name=l506 sig_type=std_logic lab=VREFP}
T {0.42/0.15 nf=1: minimum width} 6200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6000 0 0 0 {name=M_vrefn3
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
body=VSS
}
N 6020 -30 6020 -50 {lab=bottom3}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l510 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l511 sig_type=std_logic lab=vrefn_on3}
N 6020 30 6020 50 {lab=VREFN}
C {devices/lab_pin.sym} 6020 50 0 1 {name=l513 sig_type=std_logic lab=VREFN}
T {0.42/0.15 nf=1: minimum width} 6200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 6000 160 0 0 {name=xinvert3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5960 160 0 0 {name=l516 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 6040 160 0 1 {name=l517 sig_type=std_logic lab=dn3}
C {sky130_stdcells/nor3_1.sym} 6000 300 0 0 {name=xdrive_p3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5940 260 0 0 {name=l519 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 5940 300 0 0 {name=l520 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5940 340 0 0 {name=l521 sig_type=std_logic lab=vrefn_on3}
C {devices/lab_pin.sym} 6060 300 0 1 {name=l522 sig_type=std_logic lab=vrefp_on3}
C {sky130_stdcells/nor3_1.sym} 6000 460 0 0 {name=xdrive_n3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5940 420 0 0 {name=l524 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 5940 460 0 0 {name=l525 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5940 500 0 0 {name=l526 sig_type=std_logic lab=vrefp_on3}
C {devices/lab_pin.sym} 6060 460 0 1 {name=l527 sig_type=std_logic lab=vrefn_on3}
T {nor3_1 drives the gate, under 40 fF} 6200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 6320 405 0 0 0.3 0.3 {}
T {bit 2} 6860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 -480 0 0 {name=C2 model=cap_mim_m3_1 W=1.6 L=1.6 MF=4 spiceprefix=X}
N 7000 -510 7000 -530 {lab=TOP}
C {devices/lab_pin.sym} 7000 -530 0 1 {name=l550 sig_type=std_logic lab=TOP}
N 7000 -450 7000 -430 {lab=bottom2}
C {devices/lab_pin.sym} 7000 -430 0 1 {name=l552 sig_type=std_logic lab=bottom2}
T {4 units (m=4), weight 4} 7200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7000 -320 0 0 {name=M_vin2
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
body=VSS
}
N 7020 -350 7020 -370 {lab=bottom2}
C {devices/lab_pin.sym} 7020 -370 0 1 {name=l556 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 6980 -320 0 0 {name=l557 sig_type=std_logic lab=sample_on}
N 7020 -290 7020 -270 {lab=VIN}
C {devices/lab_pin.sym} 7020 -270 0 1 {name=l559 sig_type=std_logic lab=VIN}
T {0.42/0.15 nf=1: minimum width} 7200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7000 -160 0 0 {name=M_vrefp2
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
body=VSS
}
N 7020 -190 7020 -210 {lab=bottom2}
C {devices/lab_pin.sym} 7020 -210 0 1 {name=l563 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 6980 -160 0 0 {name=l564 sig_type=std_logic lab=vrefp_on2}
N 7020 -130 7020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 7020 -110 0 1 {name=l566 sig_type=std_logic lab=VREFP}
T {0.42/0.15 nf=1: minimum width} 7200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7000 0 0 0 {name=M_vrefn2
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
body=VSS
}
N 7020 -30 7020 -50 {lab=bottom2}
C {devices/lab_pin.sym} 7020 -50 0 1 {name=l570 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l571 sig_type=std_logic lab=vrefn_on2}
N 7020 30 7020 50 {lab=VREFN}
C {devices/lab_pin.sym} 7020 50 0 1 {name=l573 sig_type=std_logic lab=VREFN}
T {0.42/0.15 nf=1: minimum width} 7200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 7000 160 0 0 {name=xinvert2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 6960 160 0 0 {name=l576 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 7040 160 0 1 {name=l577 sig_type=std_logic lab=dn2}
C {sky130_stdcells/nor3_1.sym} 7000 300 0 0 {name=xdrive_p2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 6940 260 0 0 {name=l579 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 6940 300 0 0 {name=l580 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6940 340 0 0 {name=l581 sig_type=std_logic lab=vrefn_on2}
C {devices/lab_pin.sym} 7060 300 0 1 {name=l582 sig_type=std_logic lab=vrefp_on2}
C {sky130_stdcells/nor3_1.sym} 7000 460 0 0 {name=xdrive_n2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 6940 420 0 0 {name=l584 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 6940 460 0 0 {name=l585 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6940 500 0 0 {name=l586 sig_type=std_logic lab=vrefp_on2}
C {devices/lab_pin.sym} 7060 460 0 1 {name=l587 sig_type=std_logic lab=vrefn_on2}
T {nor3_1 drives the gate, under 40 fF} 7200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 7320 405 0 0 0.3 0.3 {}
T {bit 1} 7860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8000 -480 0 0 {name=C1 model=cap_mim_m3_1 W=1.6 L=1.6 MF=2 spiceprefix=X}
N 8000 -510 8000 -530 {lab=TOP}
C {devices/lab_pin.sym} 8000 -530 0 1 {name=l610 sig_type=std_logic lab=TOP}
N 8000 -450 8000 -430 {lab=bottom1}
C {devices/lab_pin.sym} 8000 -430 0 1 {name=l612 sig_type=std_logic lab=bottom1}
T {2 units (m=2), weight 2} 8200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 8000 -320 0 0 {name=M_vin1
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
body=VSS
}
N 8020 -350 8020 -370 {lab=bottom1}
C {devices/lab_pin.sym} 8020 -370 0 1 {name=l616 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 7980 -320 0 0 {name=l617 sig_type=std_logic lab=sample_on}
N 8020 -290 8020 -270 {lab=VIN}
C {devices/lab_pin.sym} 8020 -270 0 1 {name=l619 sig_type=std_logic lab=VIN}
T {0.42/0.15 nf=1: minimum width} 8200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 8000 -160 0 0 {name=M_vrefp1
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
body=VSS
}
N 8020 -190 8020 -210 {lab=bottom1}
C {devices/lab_pin.sym} 8020 -210 0 1 {name=l623 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 7980 -160 0 0 {name=l624 sig_type=std_logic lab=vrefp_on1}
N 8020 -130 8020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 8020 -110 0 1 {name=l626 sig_type=std_logic lab=VREFP}
T {0.42/0.15 nf=1: minimum width} 8200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 8000 0 0 0 {name=M_vrefn1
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
body=VSS
}
N 8020 -30 8020 -50 {lab=bottom1}
C {devices/lab_pin.sym} 8020 -50 0 1 {name=l630 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l631 sig_type=std_logic lab=vrefn_on1}
N 8020 30 8020 50 {lab=VREFN}
C {devices/lab_pin.sym} 8020 50 0 1 {name=l633 sig_type=std_logic lab=VREFN}
T {0.42/0.15 nf=1: minimum width} 8200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 8000 160 0 0 {name=xinvert1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 7960 160 0 0 {name=l636 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 8040 160 0 1 {name=l637 sig_type=std_logic lab=dn1}
C {sky130_stdcells/nor3_1.sym} 8000 300 0 0 {name=xdrive_p1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 7940 260 0 0 {name=l639 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 7940 300 0 0 {name=l640 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 7940 340 0 0 {name=l641 sig_type=std_logic lab=vrefn_on1}
C {devices/lab_pin.sym} 8060 300 0 1 {name=l642 sig_type=std_logic lab=vrefp_on1}
C {sky130_stdcells/nor3_1.sym} 8000 460 0 0 {name=xdrive_n1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 7940 420 0 0 {name=l644 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 7940 460 0 0 {name=l645 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 7940 500 0 0 {name=l646 sig_type=std_logic lab=vrefp_on1}
C {devices/lab_pin.sym} 8060 460 0 1 {name=l647 sig_type=std_logic lab=vrefn_on1}
T {nor3_1 drives the gate, under 40 fF} 8200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 8320 405 0 0 0.3 0.3 {}
T {bit 0} 8860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9000 -480 0 0 {name=C0 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
N 9000 -510 9000 -530 {lab=TOP}
C {devices/lab_pin.sym} 9000 -530 0 1 {name=l670 sig_type=std_logic lab=TOP}
N 9000 -450 9000 -430 {lab=bottom0}
C {devices/lab_pin.sym} 9000 -430 0 1 {name=l672 sig_type=std_logic lab=bottom0}
T {1 unit, weight 1} 9200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 9000 -320 0 0 {name=M_vin0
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
body=VSS
}
N 9020 -350 9020 -370 {lab=bottom0}
C {devices/lab_pin.sym} 9020 -370 0 1 {name=l676 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 8980 -320 0 0 {name=l677 sig_type=std_logic lab=sample_on}
N 9020 -290 9020 -270 {lab=VIN}
C {devices/lab_pin.sym} 9020 -270 0 1 {name=l679 sig_type=std_logic lab=VIN}
T {0.42/0.15 nf=1: minimum width} 9200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 9000 -160 0 0 {name=M_vrefp0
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
body=VSS
}
N 9020 -190 9020 -210 {lab=bottom0}
C {devices/lab_pin.sym} 9020 -210 0 1 {name=l683 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 8980 -160 0 0 {name=l684 sig_type=std_logic lab=vrefp_on0}
N 9020 -130 9020 -110 {lab=VREFP}
C {devices/lab_pin.sym} 9020 -110 0 1 {name=l686 sig_type=std_logic lab=VREFP}
T {0.42/0.15 nf=1: minimum width} 9200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 9000 0 0 0 {name=M_vrefn0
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
body=VSS
}
N 9020 -30 9020 -50 {lab=bottom0}
C {devices/lab_pin.sym} 9020 -50 0 1 {name=l690 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 8980 0 0 0 {name=l691 sig_type=std_logic lab=vrefn_on0}
N 9020 30 9020 50 {lab=VREFN}
C {devices/lab_pin.sym} 9020 50 0 1 {name=l693 sig_type=std_logic lab=VREFN}
T {0.42/0.15 nf=1: minimum width} 9200 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 9000 160 0 0 {name=xinvert0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 8960 160 0 0 {name=l696 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 9040 160 0 1 {name=l697 sig_type=std_logic lab=dn0}
C {sky130_stdcells/nor3_1.sym} 9000 300 0 0 {name=xdrive_p0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 8940 260 0 0 {name=l699 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 8940 300 0 0 {name=l700 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 8940 340 0 0 {name=l701 sig_type=std_logic lab=vrefn_on0}
C {devices/lab_pin.sym} 9060 300 0 1 {name=l702 sig_type=std_logic lab=vrefp_on0}
C {sky130_stdcells/nor3_1.sym} 9000 460 0 0 {name=xdrive_n0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 8940 420 0 0 {name=l704 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 8940 460 0 0 {name=l705 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 8940 500 0 0 {name=l706 sig_type=std_logic lab=vrefp_on0}
C {devices/lab_pin.sym} 9060 460 0 1 {name=l707 sig_type=std_logic lab=vrefn_on0}
T {nor3_1 drives the gate, under 40 fF} 9200 380 0 0 0.3 0.3 {}
T {the nor3 inputs take the other switch gate, so a switch closes one gate delay after the other opens} 9320 405 0 0 0.3 0.3 {}
T {termination} 9860 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10000 -480 0 0 {name=Ct model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
N 10000 -510 10000 -530 {lab=TOP}
C {devices/lab_pin.sym} 10000 -530 0 1 {name=l730 sig_type=std_logic lab=TOP}
N 10000 -450 10000 -430 {lab=bottomt}
C {devices/lab_pin.sym} 10000 -430 0 1 {name=l732 sig_type=std_logic lab=bottomt}
T {1 unit, ends the binary array} 10200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 10000 -320 0 0 {name=M_vint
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
body=VSS
}
N 10020 -350 10020 -370 {lab=bottomt}
C {devices/lab_pin.sym} 10020 -370 0 1 {name=l736 sig_type=std_logic lab=bottomt}
C {devices/lab_pin.sym} 9980 -320 0 0 {name=l737 sig_type=std_logic lab=sample_on}
N 10020 -290 10020 -270 {lab=VIN}
C {devices/lab_pin.sym} 10020 -270 0 1 {name=l739 sig_type=std_logic lab=VIN}
T {0.42/0.15 nf=1: minimum width} 10200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 10000 -160 0 0 {name=M_vrefnt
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
body=VSS
}
N 10020 -190 10020 -210 {lab=bottomt}
C {devices/lab_pin.sym} 10020 -210 0 1 {name=l743 sig_type=std_logic lab=bottomt}
C {devices/lab_pin.sym} 9980 -160 0 0 {name=l744 sig_type=std_logic lab=term_on}
N 10020 -130 10020 -110 {lab=VREFN}
C {devices/lab_pin.sym} 10020 -110 0 1 {name=l746 sig_type=std_logic lab=VREFN}
T {0.42/0.15 nf=1: minimum width} 10200 -180 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 10000 160 0 0 {name=xterm_drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 9960 160 0 0 {name=l749 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 10040 160 0 1 {name=l750 sig_type=std_logic lab=term_on}
T {on vrefn whenever hold is low} 10100 190 0 0 0.3 0.3 {}
T {the vin switch gates put vdd ripple on the bottom plates while sampling (90 uv from 20 mv at 1 mhz, tt), so sample_on rises to a filtered supply} 2600 -2200 0 0 0.3 0.3 {}
T {two 0.42/8 in series and a 32/8 pmos capacitor (about 2 pf), a low-pass near 50 khz. the falling edges that end sampling are not slowed.} 2600 -2170 0 0 0.3 0.3 {}
N 2620 -2030 2620 -2060 {lab=VDD}
N 2580 -2000 2540 -2000 {lab=VSS}
N 2620 -1970 2620 -1940 {lab=sample_supply_mid}
N 2620 -2000 2660 -2000 {lab=VDD}
C {devices/lab_pin.sym} 2620 -2060 0 1 {name=l751 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -2000 0 0 {name=l752 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -1940 0 1 {name=l753 sig_type=std_logic lab=sample_supply_mid}
C {devices/lab_pin.sym} 2660 -2000 0 1 {name=l754 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -2000 0 0 {name=M_supply1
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
N 2920 -2030 2920 -2060 {lab=sample_supply_mid}
N 2880 -2000 2840 -2000 {lab=VSS}
N 2920 -1970 2920 -1940 {lab=sample_supply}
N 2920 -2000 2960 -2000 {lab=VDD}
C {devices/lab_pin.sym} 2920 -2060 0 1 {name=l755 sig_type=std_logic lab=sample_supply_mid}
C {devices/lab_pin.sym} 2840 -2000 0 0 {name=l756 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -1940 0 1 {name=l757 sig_type=std_logic lab=sample_supply}
C {devices/lab_pin.sym} 2960 -2000 0 1 {name=l758 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -2000 0 0 {name=M_supply2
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
N 3220 -2030 3220 -2060 {lab=sample_supply}
N 3180 -2000 3140 -2000 {lab=VSS}
N 3220 -1970 3220 -1940 {lab=sample_supply}
N 3220 -2000 3260 -2000 {lab=sample_supply}
C {devices/lab_pin.sym} 3220 -2060 0 1 {name=l759 sig_type=std_logic lab=sample_supply}
C {devices/lab_pin.sym} 3140 -2000 0 0 {name=l760 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -1940 0 1 {name=l761 sig_type=std_logic lab=sample_supply}
C {devices/lab_pin.sym} 3260 -2000 0 1 {name=l762 sig_type=std_logic lab=sample_supply}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -2000 0 0 {name=M_supply_cap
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
