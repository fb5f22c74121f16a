v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=node}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=icharge}
C {devices/ipin.sym} 40 -540 0 0 {name=p4 lab=steer}
C {devices/ipin.sym} 40 -520 0 0 {name=p5 lab=reset}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -460 0 0 {name=C1 model=cap_mim_m3_1 W=15.05 L=15.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -490 0 1 {name=l1 lab=node}
C {devices/lab_pin.sym} 240 -430 0 1 {name=l2 lab=vss}
T {c0 15.05 um square, code 0 above 42 mhz at slow once extracted} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -460 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l3 lab=node}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l4 lab=reset}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l6 lab=vss}
T {reset switch, tau well under half period} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -460 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l7 lab=icharge}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l8 lab=steer}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l9 lab=node}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l10 lab=vss}
T {steering switch, small drop at 40 ua} 900 -410 0 0 0.2 0.2 {}
