v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=node}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -460 0 0 {name=C1 model=cap_mim_m3_1 W=3.52 L=3.52 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -490 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} 240 -430 0 1 {name=l2 lab=node}
T {unit, met3 bottom plate on the node, on minus off near 30 ff} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -460 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l6 lab=vss}
T {switch, small off drain cap, r*c under 0.2 ns} 560 -410 0 0 0.2 0.2 {}
