v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} 40 -340 0 0 {name=p4 lab=tail_ota}
C {devices/opin.sym} 40 -320 0 0 {name=p5 lab=iptat}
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
T {w/l 20/1, weak inversion, unit 1} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -100 0 0 {name=M1 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l12 lab=vss}
T {w/l 160/1, k = 8, weak inversion} 1170 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 -100 0 0 {name=M2 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1210 -130 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 1170 -100 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 1210 -70 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 1210 -100 0 1 {name=l16 lab=vss}
T {cascode diode: m1 and m2 drains equal} 1500 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -100 0 0 {name=M12 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l17 lab=vc}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l18 lab=vc}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l19 lab=vn}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l20 lab=vss}
T {cascode, supply rejection} 1830 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -100 0 0 {name=M13 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l21 lab=tail_ota}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l22 lab=vc}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l23 lab=d2}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l24 lab=vss}
T {r_p, sets i_ptat = n vt ln k / r_p} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=R1 W=0.69 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l25 lab=rs}
C {devices/lab_pin.sym} 200 190 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 160 0 0 {name=l27 lab=vss}
T {w/l 8/8, long: supply rejection} 510 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 530 160 0 0 {name=M3 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 550 190 0 1 {name=l28 lab=vc}
C {devices/lab_pin.sym} 510 160 0 0 {name=l29 lab=tail_ota}
C {devices/lab_pin.sym} 550 130 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 550 160 0 1 {name=l31 lab=vdd}
T {mirror diode, bias unit} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 160 0 0 {name=M4 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 190 0 1 {name=l32 lab=tail_ota}
C {devices/lab_pin.sym} 840 160 0 0 {name=l33 lab=tail_ota}
C {devices/lab_pin.sym} 880 130 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 880 160 0 1 {name=l35 lab=vdd}
T {iptat source, 4 units, about 10 ua: cancels comparator delay drift} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1190 160 0 0 {name=M5 L=8 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1210 190 0 1 {name=l36 lab=iptat}
C {devices/lab_pin.sym} 1170 160 0 0 {name=l37 lab=tail_ota}
C {devices/lab_pin.sym} 1210 130 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1210 160 0 1 {name=l39 lab=vdd}
T {start-up sense load, weak, two in series} 1500 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 160 0 0 {name=M6 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l40 lab=start}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l42 lab=sl}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l43 lab=vdd}
T {start-up sense load} 1830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 160 0 0 {name=M14 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 190 0 1 {name=l44 lab=sl}
C {devices/lab_pin.sym} 1830 160 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 1870 130 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1870 160 0 1 {name=l47 lab=vdd}
T {start-up sense, 2x m1: holds start low once running} 180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M7 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l48 lab=start}
C {devices/lab_pin.sym} 180 420 0 0 {name=l49 lab=vn}
C {devices/lab_pin.sym} 220 450 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l51 lab=vss}
T {start-up kick, long for small overshoot} 510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 420 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 390 0 1 {name=l52 lab=tail_ota}
C {devices/lab_pin.sym} 510 420 0 0 {name=l53 lab=start}
C {devices/lab_pin.sym} 550 450 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 550 420 0 1 {name=l55 lab=vss}
T {off: start low} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 420 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 390 0 1 {name=l56 lab=start}
C {devices/lab_pin.sym} 840 420 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 880 450 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 880 420 0 1 {name=l59 lab=vss}
T {off: nfet gates low} 1170 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 420 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1210 390 0 1 {name=l60 lab=vn}
C {devices/lab_pin.sym} 1170 420 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 1210 450 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1210 420 0 1 {name=l63 lab=vss}
T {off: pfet gates high} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 420 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l64 lab=tail_ota}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 1540 390 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1540 420 0 1 {name=l67 lab=vdd}
