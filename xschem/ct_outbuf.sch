v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=in}
C {devices/opin.sym} 40 -540 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 240 -460 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 260 -490 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l4 lab=vdd}
T {small first stage, input load} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -460 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l8 lab=vss}
T {small first stage, input load} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -460 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l12 lab=vdd}
T {fanout near 4, drives 100 ff} 900 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -460 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l16 lab=vss}
T {fanout near 4, drives 100 ff} 1240 -410 0 0 0.2 0.2 {}
