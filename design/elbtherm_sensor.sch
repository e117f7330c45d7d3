v {xschem version=3.4.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upper device sets the core current in strong inversion;
l at the model's 20 um limit and one 4 um finger keep it near 80 nA at tt} 480 -420 0 0 0.25 0.25 {}
T {lower device runs deep in weak inversion, so its vgs carries
the falling slope; 48 fingers of 4 um, 3840:1 in w/l over the upper one} 480 -230 0 0 0.25 0.25 {}
T {about 4.2 pF filter, sized for the start-up and kT/C budgets} 700 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 120 -500 0 0 {name=p1 lab=VSENS sim_pinnumber=1}
C {devices/iopin.sym} 120 -460 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} 120 -420 0 0 {name=p3 lab=VCTAT sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=M1
W=4
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
W=192
L=0.25
nf=48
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=35 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l1 lab=VSENS}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l2 lab=VSENS}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l3 lab=VCTAT}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l4 lab=VCTAT}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=VCTAT}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=VCTAT}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l9 lab=VCTAT}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l10 lab=VSS}
