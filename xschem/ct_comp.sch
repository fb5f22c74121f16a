v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -540 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 -520 0 0 {name=p5 lab=tail}
C {devices/opin.sym} 40 -500 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -460 0 0 {name=M1 L=0.35 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l1 lab=left}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 260 -490 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l4 lab=tail}
T {pair, lvt for 0.45 v input, near weak inversion} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -460 0 0 {name=M2 L=0.35 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l5 lab=right}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l8 lab=tail}
T {pair, matched to m1} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -460 0 0 {name=M3 L=0.35 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l9 lab=left}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l10 lab=left}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l12 lab=vss}
T {diode clamps left swing} 900 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -460 0 0 {name=M4 L=0.35 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l13 lab=right}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l14 lab=right}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l16 lab=vss}
T {diode clamps right swing} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -260 0 0 {name=M13 L=0.35 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -290 0 1 {name=l17 lab=left}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l18 lab=right}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l20 lab=vss}
T {cross-coupled, 2/3 of diode, gain without hysteresis} 220 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -260 0 0 {name=M14 L=0.35 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l21 lab=right}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l22 lab=left}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l24 lab=vss}
T {cross-coupled, 2/3 of diode} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -260 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -290 0 1 {name=l25 lab=stage}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l26 lab=left}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 940 -260 0 1 {name=l28 lab=vss}
T {pull-down, copy of left} 900 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -260 0 0 {name=M7 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l30 lab=right}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l32 lab=vss}
T {copy of right} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -60 0 0 {name=M15 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l33 lab=stage}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l34 lab=right}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l36 lab=vss}
T {small copy of right, keeps balance} 220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -60 0 0 {name=M16 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l38 lab=left}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l40 lab=vss}
T {small copy of left, keeps mirror on} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l44 lab=vdd}
T {pfet diode of the pull-up} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -60 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l45 lab=stage}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l48 lab=vdd}
T {pull-up, stage trips where both copies match} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 140 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l49 lab=stageb}
C {devices/lab_pin.sym} 220 140 0 0 {name=l50 lab=stage}
C {devices/lab_pin.sym} 260 110 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 260 140 0 1 {name=l52 lab=vdd}
T {3/8 copy of m8, trips at the stage balance} 220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 140 0 0 {name=M10 L=0.35 W=0.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 110 0 1 {name=l53 lab=stageb}
C {devices/lab_pin.sym} 560 140 0 0 {name=l54 lab=left}
C {devices/lab_pin.sym} 600 170 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 600 140 0 1 {name=l56 lab=vss}
T {with m17 the same current as m9 at balance} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 140 0 0 {name=M17 L=0.35 W=0.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 110 0 1 {name=l57 lab=stageb}
C {devices/lab_pin.sym} 900 140 0 0 {name=l58 lab=right}
C {devices/lab_pin.sym} 940 170 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 940 140 0 1 {name=l60 lab=vss}
T {sum of both sides is constant} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 140 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l62 lab=stageb}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l64 lab=vdd}
T {output inverter} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 340 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 310 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 220 340 0 0 {name=l66 lab=stageb}
C {devices/lab_pin.sym} 260 370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 260 340 0 1 {name=l68 lab=vss}
T {output inverter} 220 390 0 0 0.2 0.2 {}
