v {xschem version=3.4.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak inversion at every corner (gm/ID 16.5 /V and more, the flavour's own slope factor);
16 fingers of 4/16 set the strength ratio for -0.28 mV/C and keep sigma vt near 0.2 mV} 480 -420 0 0 0.25 0.25 {}
T {weak inversion (gm/ID 23 /V and more); 32 fingers of 48/0.5 pass 0.67 nA at ss and sf at 0 C for start-up.
Each finger is a device of its own, as extracted: narrow fingers bow the core three times as much} 480 -230 0 0 0.25 0.25 {}
T {about 1 pF filter: with the devices' own 2 pF the node settles in about 1.1 ms
from power-up at ss and 0 C} 700 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 120 -500 0 0 {name=p1 lab=VSENS sim_pinnumber=1}
C {devices/iopin.sym} 120 -460 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} 120 -420 0 0 {name=p3 lab=VCTAT sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=M1
W=4
L=16
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
W=48
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -150 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=2 spiceprefix=X}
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
