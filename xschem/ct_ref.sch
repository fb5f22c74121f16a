v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 1180 100 0 0 {name=p4 lab=gate}
C {devices/opin.sym} 1440 180 0 0 {name=p5 lab=top}
C {devices/ipin.sym} 300 220 0 0 {name=p6 lab=iptat}
C {devices/opin.sym} 2020 -60 0 0 {name=p7 lab=icharge}
C {devices/opin.sym} 2120 -200 0 0 {name=p8 lab=tail_a}
C {devices/opin.sym} 2280 -200 0 0 {name=p9 lab=tail_b}
C {devices/iopin.sym} 1560 -420 0 1 {name=p10 lab=pg}
C {devices/iopin.sym} 1880 -40 0 0 {name=p11 lab=sfo}
C {devices/opin.sym} 3380 0 0 0 {name=p12 lab=ready}
T {ct_ref: charging-current reference} 40 -760 0 0 0.5 0.5 {}
T {enable} 40 -680 0 0 0.4 0.4 {}
T {PTAT input and its copies} 300 -680 0 0 0.4 0.4 {}
T {string follower and string} 1160 -680 0 0 0.4 0.4 {}
T {regulated pfet mirror} 1560 -680 0 0 0.4 0.4 {}
T {ready detector} 2400 -680 0 0 0.4 0.4 {}
T {minimum inverter} 120 -220 0 0 0.2 0.2 {}
T {M1, W 4 L 4: input diode
M2, W 3: 3/4 of iptat, the PTAT share
into the reference
M3, W 1: sink of the regulation follower
M4, W 1: bias of the cascode replica
all at L 4 so that the ratios hold} 400 -100 0 0 0.2 0.2 {}
T {off:
iptat low} 240 380 0 0 0.2 0.2 {}
T {M6, W 20 L 1: puts gate less
vgs on top, the string's current
into the reference} 1400 40 0 0 0.2 0.2 {}
T {R1, res_high_po W 2 L 71.5:
sets the current at 0.45 V} 1400 230 0 0 0.2 0.2 {}
T {R2, res_generic_po W 1 L 40:
its tempco sets the slope} 1400 380 0 0 0.2 0.2 {}
T {M15, W 0.42 L 1: swing limit,
gate held near drain
while the mirror is off} 1080 -240 0 0 0.2 0.2 {}
T {M9: off, mirror
gates high} 1420 -530 0 0 0.2 0.2 {}
T {M7, W 16 L 1: reference,
not a diode} 1740 -250 0 0 0.2 0.2 {}
T {C1, 35 x 35 um: the loop's
dominant pole, to vdd so the
mirror holds its vsg under ripple} 1480 -60 0 0 0.2 0.2 {}
T {M8: non-inverting follower,
drain = pg + vgs, with pg and
sfo joined outside the cell
through the break resistor} 1860 -10 0 0 0.2 0.2 {}
T {M11, lvt W 24 L 0.5: wide-swing
cascode, well on its source} 1980 -190 0 0 0.2 0.2 {}
T {M12, lvt W 1.1 L 0.5: replica
of M11 from drain, so xc = drain} 1740 60 0 0 0.2 0.2 {}
T {M10, M13, M14: copies,
W 16 L 1 each} 2060 -250 0 0 0.2 0.2 {}
T {M16, W 4 L 1:
a quarter copy} 2500 -260 0 0 0.2 0.2 {}
T {M17, W 2 L 4:
twice the PTAT
share, so an absent
vref never trips} 2330 170 0 0 0.2 0.2 {}
T {M18: held low
while off} 2610 170 0 0 0.2 0.2 {}
T {M23, W 0.42 L 1:
about 1 uA} 2960 -350 0 0 0.2 0.2 {}
T {C2, 20 x 20 um, 0.8 pF:
about 0.4 us past the
reference's overshoot} 3060 150 0 0 0.2 0.2 {}
T {sense inverter} 2700 -220 0 0 0.2 0.2 {}
T {output inverters} 3140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M_inv_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M_inv_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=M2 L=4 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=M4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=M6 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1360 260 0 0 {name=R1 W=2 L=71.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_generic_po.sym} 1360 400 0 0 {name=R2 W=1 L=40 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M7 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -120 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -120 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -460 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -300 0 0 {name=M10 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -160 0 0 {name=M11 L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 20 0 0 {name=M12 L=0.5 W=1.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M13 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -300 0 0 {name=M14 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -200 0 0 {name=M16 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 100 0 0 {name=M17 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -100 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 100 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -300 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -160 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -100 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -100 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 300 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 120 0 1 {name=l3 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 820 120 0 1 {name=l4 sig_type=std_logic lab=sfo}
C {devices/lab_pin.sym} 960 120 0 1 {name=l5 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l10 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l12 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l16 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l17 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l18 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 2560 100 0 0 {name=l19 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2900 -300 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2940 -160 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l22 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l23 sig_type=std_logic lab=senseb}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l24 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l25 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l26 sig_type=std_logic lab=readyb}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l27 sig_type=std_logic lab=xc}
N 40 -560 3420 -560 {}
N 40 560 3420 560 {}
N 220 -100 220 -130 {}
N 220 100 220 130 {}
N 220 -130 220 -560 {}
N 220 130 220 560 {}
N 180 -100 160 -100 {}
N 160 -100 160 100 {}
N 160 100 180 100 {}
N 100 0 160 0 {}
N 220 -70 220 70 {}
N 220 0 280 0 {}
N 520 300 520 330 {}
N 520 330 520 560 {}
N 680 300 680 330 {}
N 680 330 680 560 {}
N 820 300 820 330 {}
N 820 330 820 560 {}
N 960 300 960 330 {}
N 960 330 960 560 {}
N 340 300 340 330 {}
N 340 330 340 560 {}
N 300 220 920 220 {}
N 480 300 480 220 {}
N 640 300 640 220 {}
N 780 300 780 220 {}
N 920 300 920 220 {}
N 520 270 520 220 {}
N 340 270 340 220 {}
N 680 270 680 120 {}
N 820 270 820 120 {}
N 960 270 960 120 {}
N 1360 130 1360 230 {}
N 1360 290 1360 370 {}
N 1360 430 1360 560 {}
N 1360 180 1440 180 {}
N 1360 330 1420 330 {}
N 1180 100 1320 100 {}
N 1200 -100 1200 100 {}
N 1240 -130 1240 -160 {}
N 1240 -160 1190 -160 {}
N 1190 -160 1190 -100 {}
N 1190 -100 1200 -100 {}
N 1240 -70 1240 -20 {}
N 1240 -20 1360 -20 {}
N 1360 70 1360 -20 {}
N 1360 -20 1360 -80 {}
N 1720 -300 1720 -330 {}
N 1720 -330 1720 -560 {}
N 1960 -300 1960 -330 {}
N 1960 -330 1960 -560 {}
N 2120 -300 2120 -330 {}
N 2120 -330 2120 -560 {}
N 2280 -300 2280 -330 {}
N 2280 -330 2280 -560 {}
N 1620 -460 1620 -490 {}
N 1620 -490 1620 -560 {}
N 1560 -420 2440 -420 {}
N 1680 -300 1680 -420 {}
N 1920 -300 1920 -420 {}
N 2080 -300 2080 -420 {}
N 2240 -300 2240 -420 {}
N 1620 -430 1620 -420 {}
N 1720 -270 1720 -30 {}
N 1600 -150 1600 -180 {}
N 1600 -180 1720 -180 {}
N 1800 -120 1720 -120 {}
N 1840 -90 1840 -40 {}
N 1840 -40 1880 -40 {}
N 1960 -270 1960 -190 {}
N 1960 -160 1960 -190 {}
N 1960 -130 1960 -60 {}
N 1960 -60 2020 -60 {}
N 1720 -10 1720 -30 {}
N 1720 20 1720 -10 {}
N 1720 50 1720 80 {}
N 1720 80 1660 80 {}
N 1660 80 1660 20 {}
N 1660 20 1680 20 {}
N 1660 80 1660 140 {}
N 1920 -160 1900 -160 {}
N 2120 -270 2120 -200 {}
N 2280 -270 2280 -200 {}
N 2480 -200 2480 -230 {}
N 2480 -230 2480 -560 {}
N 2760 -100 2760 -130 {}
N 2760 -130 2760 -560 {}
N 3180 -100 3180 -130 {}
N 3180 -130 3180 -560 {}
N 3320 -100 3320 -130 {}
N 3320 -130 3320 -560 {}
N 2940 -300 2940 -330 {}
N 2940 -330 2940 -560 {}
N 2480 100 2480 130 {}
N 2480 130 2480 560 {}
N 2600 100 2600 130 {}
N 2600 130 2600 560 {}
N 2760 100 2760 130 {}
N 2760 130 2760 560 {}
N 2940 100 2940 130 {}
N 2940 130 2940 560 {}
N 3180 100 3180 130 {}
N 3180 130 3180 560 {}
N 3320 100 3320 130 {}
N 3320 130 3320 560 {}
N 2440 -200 2440 -420 {}
N 2480 -170 2480 0 {}
N 2480 0 2480 70 {}
N 2480 0 2600 0 {}
N 2600 70 2600 0 {}
N 2600 0 2700 0 {}
N 2720 -100 2700 -100 {}
N 2700 -100 2700 100 {}
N 2700 100 2720 100 {}
N 2760 -70 2760 70 {}
N 3140 -100 3120 -100 {}
N 3120 -100 3120 100 {}
N 3120 100 3140 100 {}
N 3180 -70 3180 70 {}
N 3280 -100 3260 -100 {}
N 3260 -100 3260 100 {}
N 3260 100 3280 100 {}
N 3320 -70 3320 70 {}
N 2760 0 2880 0 {}
N 2900 -160 2880 -160 {}
N 2880 -160 2880 100 {}
N 2880 100 2900 100 {}
N 2940 -270 2940 -190 {}
N 2940 -130 2940 70 {}
N 2940 0 3040 0 {}
N 3040 0 3040 70 {}
N 3040 130 3040 560 {}
N 3040 0 3120 0 {}
N 3180 0 3260 0 {}
N 3320 0 3380 0 {}
