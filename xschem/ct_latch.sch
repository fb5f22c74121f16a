v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -540 0 0 {name=p4 lab=set}
C {devices/ipin.sym} 40 -520 0 0 {name=p5 lab=reset}
C {devices/opin.sym} 40 -500 0 0 {name=p6 lab=steer_a}
C {devices/opin.sym} 40 -480 0 0 {name=p7 lab=steer_b}
C {devices/opin.sym} 40 -460 0 0 {name=p8 lab=reset_a}
C {devices/opin.sym} 40 -440 0 0 {name=p9 lab=reset_b}
C {devices/opin.sym} 40 -420 0 0 {name=p10 lab=clk}
C {devices/opin.sym} 40 -400 0 0 {name=p11 lab=q}
C {devices/opin.sym} 40 -380 0 0 {name=p12 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 240 -460 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l1 lab=disable}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 260 -490 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l4 lab=vdd}
T {enable inverter} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -460 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l5 lab=disable}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l8 lab=vss}
T {enable inverter} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -460 0 0 {name=MP2 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l10 lab=reset}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l12 lab=vdd}
T {nor3, series pfets 3x} 900 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -460 0 0 {name=MP3 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l14 lab=disable}
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l16 lab=vdd}
T {disable forces q low} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -260 0 0 {name=MP4 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l17 lab=q}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 260 -290 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l20 lab=vdd}
T {nor3} 220 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -260 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l21 lab=q}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l22 lab=reset}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l24 lab=vss}
T {nor3} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -260 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -290 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l26 lab=disable}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 940 -260 0 1 {name=l28 lab=vss}
T {nor3} 900 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -260 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l29 lab=q}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l30 lab=qb}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l32 lab=vss}
T {nor3} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MP5 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l33 lab=n3}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l34 lab=set}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l36 lab=vdd}
T {and-or-invert, set gated by en} 220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -60 0 0 {name=MP6 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l40 lab=vdd}
T {and-or-invert} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=MP7 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l41 lab=qb}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l43 lab=n3}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l44 lab=vdd}
T {and-or-invert} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -60 0 0 {name=MN5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l45 lab=n4}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l46 lab=set}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l48 lab=vss}
T {and-or-invert, series 2x} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=MN6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 110 0 1 {name=l49 lab=qb}
C {devices/lab_pin.sym} 220 140 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 260 170 0 1 {name=l51 lab=n4}
C {devices/lab_pin.sym} 260 140 0 1 {name=l52 lab=vss}
T {and-or-invert} 220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 140 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 110 0 1 {name=l53 lab=qb}
C {devices/lab_pin.sym} 560 140 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 600 170 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 600 140 0 1 {name=l56 lab=vss}
T {and-or-invert} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 140 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 1 {name=l57 lab=reset_a}
C {devices/lab_pin.sym} 900 140 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 940 110 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 940 140 0 1 {name=l60 lab=vdd}
T {nand reset a} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 140 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l61 lab=reset_a}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l64 lab=vdd}
T {nand reset a} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 340 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 310 0 1 {name=l65 lab=reset_a}
C {devices/lab_pin.sym} 220 340 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 260 370 0 1 {name=l67 lab=n5}
C {devices/lab_pin.sym} 260 340 0 1 {name=l68 lab=vss}
T {nand reset a, series 2x} 220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 340 0 0 {name=MN9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 310 0 1 {name=l69 lab=n5}
C {devices/lab_pin.sym} 560 340 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 600 370 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 600 340 0 1 {name=l72 lab=vss}
T {nand reset a} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 340 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 1 {name=l73 lab=reset_b}
C {devices/lab_pin.sym} 900 340 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 940 310 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 940 340 0 1 {name=l76 lab=vdd}
T {nand reset b} 900 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 340 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l77 lab=reset_b}
C {devices/lab_pin.sym} 1240 340 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l80 lab=vdd}
T {nand reset b} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 540 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 510 0 1 {name=l81 lab=reset_b}
C {devices/lab_pin.sym} 220 540 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 260 570 0 1 {name=l83 lab=n6}
C {devices/lab_pin.sym} 260 540 0 1 {name=l84 lab=vss}
T {nand reset b, series 2x} 220 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 540 0 0 {name=MN11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 510 0 1 {name=l85 lab=n6}
C {devices/lab_pin.sym} 560 540 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 600 570 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 600 540 0 1 {name=l88 lab=vss}
T {nand reset b} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 540 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 1 {name=l89 lab=steer_a}
C {devices/lab_pin.sym} 900 540 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 940 510 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 940 540 0 1 {name=l92 lab=vdd}
T {steer a driver} 900 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 540 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l93 lab=steer_a}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l96 lab=vss}
T {steer a driver} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 740 0 0 {name=MP13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l97 lab=steer_b}
C {devices/lab_pin.sym} 220 740 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 260 710 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 260 740 0 1 {name=l100 lab=vdd}
T {steer b driver} 220 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 740 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 710 0 1 {name=l101 lab=steer_b}
C {devices/lab_pin.sym} 560 740 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 600 770 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 600 740 0 1 {name=l104 lab=vss}
T {steer b driver} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 740 0 0 {name=MP14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 770 0 1 {name=l105 lab=clk}
C {devices/lab_pin.sym} 900 740 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 940 710 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 940 740 0 1 {name=l108 lab=vdd}
T {clock output} 900 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 740 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l109 lab=clk}
C {devices/lab_pin.sym} 1240 740 0 0 {name=l110 lab=qb}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1280 740 0 1 {name=l112 lab=vss}
T {clock output} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 940 0 0 {name=MP15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 1 {name=l113 lab=balance}
C {devices/lab_pin.sym} 220 940 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 260 910 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 260 940 0 1 {name=l116 lab=vdd}
T {balances load on q} 220 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 940 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 910 0 1 {name=l117 lab=balance}
C {devices/lab_pin.sym} 560 940 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 600 970 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 600 940 0 1 {name=l120 lab=vss}
T {balances load on q} 560 990 0 0 0.2 0.2 {}
