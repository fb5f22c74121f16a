v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 40 -300 0 0 {name=p6 lab=out}
C {devices/ipin.sym} 40 -280 0 0 {name=p7 lab=tail}
T {enable inverter} 180 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M_inv_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=vdd}
T {enable inverter} 510 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 -100 0 0 {name=M_inv_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 510 -100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 550 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 550 -100 0 1 {name=l8 lab=vss}
T {tail, about 2 bias units, short for less gate load} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -100 0 0 {name=M1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l9 lab=cs}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l12 lab=vdd}
T {input pair, well on source} 1170 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1190 -100 0 0 {name=M2 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1210 -70 0 1 {name=l13 lab=o1}
C {devices/lab_pin.sym} 1170 -100 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1210 -130 0 1 {name=l15 lab=cs}
C {devices/lab_pin.sym} 1210 -100 0 1 {name=l16 lab=cs}
T {input pair, well on source} 1500 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -100 0 0 {name=M3 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l17 lab=o2}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l19 lab=cs}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l20 lab=cs}
T {load diode, lvt leaves the pair vds at ff} 1830 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -100 0 0 {name=M4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l21 lab=o2}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l22 lab=o2}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l24 lab=vss}
T {load mirror} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l25 lab=o1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l26 lab=o2}
C {devices/lab_pin.sym} 220 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l28 lab=vss}
T {second stage, 3 units of the load} 510 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 530 160 0 0 {name=M6 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 550 130 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 510 160 0 0 {name=l30 lab=o1}
C {devices/lab_pin.sym} 550 190 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 550 160 0 1 {name=l32 lab=vss}
T {second stage unit} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 160 0 0 {name=M9 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 130 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 840 160 0 0 {name=l34 lab=o1}
C {devices/lab_pin.sym} 880 190 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 160 0 1 {name=l36 lab=vss}
T {second stage unit} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 160 0 0 {name=M10 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1210 130 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 1170 160 0 0 {name=l38 lab=o1}
C {devices/lab_pin.sym} 1210 190 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1210 160 0 1 {name=l40 lab=vss}
T {second stage source, about 3 bias units} 1500 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 160 0 0 {name=M7 L=4 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l44 lab=vdd}
T {nulling resistor} 1830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1850 160 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1850 130 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 1850 190 0 1 {name=l46 lab=cz}
C {devices/lab_pin.sym} 1830 160 0 0 {name=l47 lab=vss}
T {miller capacitor} 180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 1 {name=l48 lab=cz}
C {devices/lab_pin.sym} 200 450 0 1 {name=l49 lab=o1}
T {off: out low, follower off} 510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 420 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 390 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 510 420 0 0 {name=l51 lab=enb}
C {devices/lab_pin.sym} 550 450 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 550 420 0 1 {name=l53 lab=vss}
