v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -340 0 0 {name=p4 lab=gate}
C {devices/opin.sym} 40 -320 0 0 {name=p5 lab=top}
C {devices/ipin.sym} 40 -300 0 0 {name=p6 lab=iptat}
C {devices/opin.sym} 40 -280 0 0 {name=p7 lab=icharge}
C {devices/opin.sym} 40 -260 0 0 {name=p8 lab=tail_a}
C {devices/opin.sym} 40 -240 0 0 {name=p9 lab=tail_b}
C {devices/iopin.sym} 40 -220 0 0 {name=p10 lab=pg}
C {devices/iopin.sym} 40 -200 0 0 {name=p11 lab=sfo}
C {devices/opin.sym} 40 -180 0 0 {name=p12 lab=ready}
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
T {iptat input diode, unit 4/4} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -100 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l9 lab=iptat}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l10 lab=iptat}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l12 lab=vss}
T {ptat share into the reference} 1170 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 -100 0 0 {name=M2 L=4 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1210 -130 0 1 {name=l13 lab=drain}
C {devices/lab_pin.sym} 1170 -100 0 0 {name=l14 lab=iptat}
C {devices/lab_pin.sym} 1210 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1210 -100 0 1 {name=l16 lab=vss}
T {follower sink 1/4} 1500 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -100 0 0 {name=M3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l17 lab=sfo}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l18 lab=iptat}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l20 lab=vss}
T {replica sink 1/4, part of the ptat share} 1830 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -100 0 0 {name=M4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l21 lab=casc}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l22 lab=iptat}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l24 lab=vss}
T {off: sinks off} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l25 lab=iptat}
C {devices/lab_pin.sym} 180 160 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 220 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l28 lab=vss}
T {string follower} 510 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 160 0 0 {name=M6 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 130 0 1 {name=l29 lab=drain}
C {devices/lab_pin.sym} 510 160 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 550 190 0 1 {name=l31 lab=top}
C {devices/lab_pin.sym} 550 160 0 1 {name=l32 lab=vss}
T {string, res_high_po part} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 160 0 0 {name=R1 W=2 L=71.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 130 0 1 {name=l33 lab=top}
C {devices/lab_pin.sym} 860 190 0 1 {name=l34 lab=mid}
C {devices/lab_pin.sym} 840 160 0 0 {name=l35 lab=vss}
T {string, res_generic_po part sets the slope} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1190 160 0 0 {name=R2 W=1 L=40 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1190 130 0 1 {name=l36 lab=mid}
C {devices/lab_pin.sym} 1190 190 0 1 {name=l37 lab=vss}
T {reference device, not a diode} 1500 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 160 0 0 {name=M7 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l38 lab=drain}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l39 lab=pg}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l41 lab=vdd}
T {regulation follower, non-inverting, sets drain = pg + vgs} 1830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 160 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 130 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1830 160 0 0 {name=l43 lab=drain}
C {devices/lab_pin.sym} 1870 190 0 1 {name=l44 lab=sfo}
C {devices/lab_pin.sym} 1870 160 0 1 {name=l45 lab=vss}
T {regulation loop dominant pole, to vdd so the mirror holds its vsg under ripple} 510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 420 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 530 390 0 1 {name=l48 lab=drain}
C {devices/lab_pin.sym} 530 450 0 1 {name=l49 lab=vdd}
T {off: mirror gates high} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 420 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 450 0 1 {name=l50 lab=pg}
C {devices/lab_pin.sym} 840 420 0 0 {name=l51 lab=en}
C {devices/lab_pin.sym} 880 390 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 880 420 0 1 {name=l53 lab=vdd}
T {charging copy 1x} 1170 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1190 420 0 0 {name=M10 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1210 450 0 1 {name=l54 lab=xc}
C {devices/lab_pin.sym} 1170 420 0 0 {name=l55 lab=pg}
C {devices/lab_pin.sym} 1210 390 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1210 420 0 1 {name=l57 lab=vdd}
T {wide-swing cascode, well on source} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 420 0 0 {name=M11 L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l58 lab=icharge}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l59 lab=casc}
C {devices/lab_pin.sym} 1540 390 0 1 {name=l60 lab=xc}
C {devices/lab_pin.sym} 1540 420 0 1 {name=l61 lab=xc}
T {replica of m11 from the reference drain: xc = drain} 1830 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 420 0 0 {name=M12 L=0.5 W=1.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 450 0 1 {name=l62 lab=casc}
C {devices/lab_pin.sym} 1830 420 0 0 {name=l63 lab=casc}
C {devices/lab_pin.sym} 1870 390 0 1 {name=l64 lab=drain}
C {devices/lab_pin.sym} 1870 420 0 1 {name=l65 lab=drain}
T {comparator tail 1x} 180 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=M13 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l66 lab=tail_a}
C {devices/lab_pin.sym} 180 680 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 220 650 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 220 680 0 1 {name=l69 lab=vdd}
T {comparator tail 1x} 510 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 530 680 0 0 {name=M14 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 710 0 1 {name=l70 lab=tail_b}
C {devices/lab_pin.sym} 510 680 0 0 {name=l71 lab=pg}
C {devices/lab_pin.sym} 550 650 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 550 680 0 1 {name=l73 lab=vdd}
T {swing limit: gate held near drain while the mirror is off} 180 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l74 lab=gate}
C {devices/lab_pin.sym} 180 700 0 0 {name=l75 lab=gate}
C {devices/lab_pin.sym} 220 730 0 1 {name=l76 lab=drain}
C {devices/lab_pin.sym} 220 700 0 1 {name=l77 lab=vss}
T {ready: quarter copy of the reference device} 510 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 530 700 0 0 {name=M16 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 670 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 510 700 0 0 {name=l79 lab=pg}
C {devices/lab_pin.sym} 550 730 0 1 {name=l80 lab=sense}
C {devices/lab_pin.sym} 550 700 0 1 {name=l81 lab=vdd}
T {ready: twice the ptat share, absent vref never trips} 840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 700 0 0 {name=M17 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 670 0 1 {name=l82 lab=sense}
C {devices/lab_pin.sym} 840 700 0 0 {name=l83 lab=iptat}
C {devices/lab_pin.sym} 880 730 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 880 700 0 1 {name=l85 lab=vss}
T {ready: held low while off} 1170 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 700 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1210 670 0 1 {name=l86 lab=sense}
C {devices/lab_pin.sym} 1170 700 0 0 {name=l87 lab=enb}
C {devices/lab_pin.sym} 1210 730 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1210 700 0 1 {name=l89 lab=vss}
T {ready: sense inverter} 1500 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 700 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l91 lab=sense}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l92 lab=senseb}
C {devices/lab_pin.sym} 1540 700 0 1 {name=l93 lab=vdd}
T {ready: sense inverter} 1830 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 700 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 670 0 1 {name=l94 lab=senseb}
C {devices/lab_pin.sym} 1830 700 0 0 {name=l95 lab=sense}
C {devices/lab_pin.sym} 1870 730 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1870 700 0 1 {name=l97 lab=vss}
T {delay: about 1 ua, a copy of the reference} 180 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l99 lab=pg}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l100 lab=charge}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l101 lab=vdd}
T {delay: charges once sensed} 510 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 530 1000 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 970 0 1 {name=l102 lab=charge}
C {devices/lab_pin.sym} 510 1000 0 0 {name=l103 lab=senseb}
C {devices/lab_pin.sym} 550 1030 0 1 {name=l104 lab=delay}
C {devices/lab_pin.sym} 550 1000 0 1 {name=l105 lab=vdd}
T {delay: cleared until sensed} 840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1000 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 970 0 1 {name=l106 lab=delay}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l107 lab=senseb}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l109 lab=vss}
T {delay: 0.8 pf, about 0.4 us past the overshoot of the reference} 1170 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1190 1000 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1190 970 0 1 {name=l110 lab=delay}
C {devices/lab_pin.sym} 1190 1030 0 1 {name=l111 lab=vss}
T {ready: output inverter} 1500 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 970 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l113 lab=delay}
C {devices/lab_pin.sym} 1540 1030 0 1 {name=l114 lab=readyb}
C {devices/lab_pin.sym} 1540 1000 0 1 {name=l115 lab=vdd}
T {ready: output inverter} 1830 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 970 0 1 {name=l116 lab=readyb}
C {devices/lab_pin.sym} 1830 1000 0 0 {name=l117 lab=delay}
C {devices/lab_pin.sym} 1870 1030 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1870 1000 0 1 {name=l119 lab=vss}
T {ready: output inverter} 180 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l121 lab=readyb}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l122 lab=ready}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l123 lab=vdd}
T {ready: output inverter} 510 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 1300 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 1270 0 1 {name=l124 lab=ready}
C {devices/lab_pin.sym} 510 1300 0 0 {name=l125 lab=readyb}
C {devices/lab_pin.sym} 550 1330 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 550 1300 0 1 {name=l127 lab=vss}
