v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=en}
C {devices/opin.sym} 2040 -60 0 0 {name=p4 lab=tail_ota}
C {devices/opin.sym} 2040 -220 0 0 {name=p5 lab=iptat}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=M_inv_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M_inv_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 140 0 1 {name=M1 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 140 0 0 {name=M2 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -140 0 1 {name=M12 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -140 0 0 {name=M13 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1540 300 0 0 {name=R1 W=0.69 L=58 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -340 0 1 {name=M3 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -340 0 0 {name=M4 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -340 0 0 {name=M5 L=8 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -240 0 0 {name=M6 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -380 0 0 {name=M14 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 1 {name=M7 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -140 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M15 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 1 {name=M17 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 480 -310 0 0 {name=l2 sig_type=std_logic lab=sl}
C {devices/lab_wire.sym} 550 120 0 0 {name=l3 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l4 sig_type=std_logic lab=tail_ota}
C {devices/lab_pin.sym} 720 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1360 -260 0 0 {name=l6 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1360 -140 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1540 0 0 0 {name=l9 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 1540 220 0 0 {name=l10 sig_type=std_logic lab=rs}
C {devices/lab_wire.sym} 1300 40 0 0 {name=l11 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 780 120 0 0 {name=l12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1840 -140 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1120 -250 0 0 {name=l15 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l16 sig_type=std_logic lab=tail_ota}
C {devices/lab_pin.sym} 960 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=vss}
N 220 -170 220 -520 {}
N 220 -140 260 -140 {}
N 260 -140 260 -520 {}
N 220 170 220 520 {}
N 220 140 260 140 {}
N 260 140 260 520 {}
N 60 0 160 0 {}
N 160 -140 160 0 {}
N 160 0 160 140 {}
N 160 -140 180 -140 {}
N 160 140 180 140 {}
N 220 -110 220 0 {}
N 220 0 220 110 {}
N 220 0 300 0 {}
N 300 0 380 0 {}
N 380 -380 380 -240 {}
N 380 -240 380 0 {}
N 380 0 380 260 {}
N 380 -380 440 -380 {}
N 380 -240 440 -240 {}
N 380 260 440 260 {}
N 480 -410 480 -520 {}
N 480 -380 520 -380 {}
N 520 -380 520 -520 {}
N 480 -240 520 -240 {}
N 520 -240 520 -380 {}
N 480 -350 480 -310 {}
N 480 -310 480 -270 {}
N 480 -210 480 -60 {}
N 480 -60 480 120 {}
N 480 120 480 230 {}
N 480 290 480 520 {}
N 480 260 520 260 {}
N 520 260 520 520 {}
N 620 230 620 120 {}
N 620 120 550 120 {}
N 550 120 480 120 {}
N 620 290 620 520 {}
N 620 260 580 260 {}
N 580 260 580 520 {}
N 480 -60 640 -60 {}
N 640 -60 680 -60 {}
N 720 -90 720 -120 {}
N 720 -30 720 0 {}
N 720 -60 760 -60 {}
N 760 -60 760 0 {}
N 760 0 720 0 {}
N 1360 -370 1360 -520 {}
N 1360 -340 1320 -340 {}
N 1320 -340 1320 -520 {}
N 1540 -370 1540 -520 {}
N 1540 -340 1580 -340 {}
N 1580 -340 1580 -520 {}
N 1400 -340 1450 -340 {}
N 1450 -340 1500 -340 {}
N 1450 -340 1450 -270 {}
N 1450 -270 1540 -270 {}
N 1540 -310 1540 -270 {}
N 1540 -270 1540 -170 {}
N 1360 -310 1360 -260 {}
N 1360 -260 1360 -220 {}
N 1360 -220 1360 -170 {}
N 1400 -140 1450 -140 {}
N 1450 -140 1500 -140 {}
N 1450 -140 1450 -220 {}
N 1450 -220 1360 -220 {}
N 1360 -110 1360 40 {}
N 1360 40 1360 60 {}
N 1360 60 1360 110 {}
N 1540 -110 1540 0 {}
N 1540 0 1540 110 {}
N 1400 140 1450 140 {}
N 1450 140 1500 140 {}
N 1450 140 1450 60 {}
N 1450 60 1360 60 {}
N 1360 170 1360 520 {}
N 1360 140 1320 140 {}
N 1320 140 1320 520 {}
N 1540 140 1580 140 {}
N 1580 140 1580 520 {}
N 1540 170 1540 220 {}
N 1540 220 1540 270 {}
N 1540 330 1540 520 {}
N 1520 300 1500 300 {}
N 1500 300 1500 520 {}
N 660 260 700 260 {}
N 700 260 700 40 {}
N 700 40 820 40 {}
N 820 40 1300 40 {}
N 1300 40 1360 40 {}
N 820 90 820 40 {}
N 820 150 820 520 {}
N 820 120 860 120 {}
N 860 120 860 520 {}
N 1540 -270 1660 -270 {}
N 1660 -270 1660 -340 {}
N 1660 -340 1680 -340 {}
N 1660 -270 1660 -60 {}
N 1660 -60 1880 -60 {}
N 1880 -60 2040 -60 {}
N 1720 -370 1720 -520 {}
N 1720 -340 1760 -340 {}
N 1760 -340 1760 -520 {}
N 1720 -310 1720 -220 {}
N 1720 -220 2040 -220 {}
N 1880 -110 1880 -60 {}
N 1880 -170 1880 -200 {}
N 1880 -140 1920 -140 {}
N 1920 -140 1920 -200 {}
N 1920 -200 1880 -200 {}
N 60 -520 220 -520 {}
N 220 -520 260 -520 {}
N 260 -520 480 -520 {}
N 480 -520 520 -520 {}
N 520 -520 1120 -520 {}
N 1120 -520 1160 -520 {}
N 1160 -520 1320 -520 {}
N 1320 -520 1360 -520 {}
N 1360 -520 1540 -520 {}
N 1540 -520 1580 -520 {}
N 1580 -520 1720 -520 {}
N 1720 -520 1760 -520 {}
N 60 520 220 520 {}
N 220 520 260 520 {}
N 260 520 480 520 {}
N 480 520 520 520 {}
N 520 520 580 520 {}
N 580 520 620 520 {}
N 620 520 820 520 {}
N 820 520 860 520 {}
N 860 520 1320 520 {}
N 1320 520 1360 520 {}
N 1360 520 1500 520 {}
N 1500 520 1540 520 {}
N 1540 520 1580 520 {}
N 1120 -430 1120 -520 {}
N 1120 -400 1160 -400 {}
N 1160 -400 1160 -520 {}
N 1120 -370 1120 -250 {}
N 1120 -250 1120 -130 {}
N 1120 -130 1120 -90 {}
N 1040 -130 1120 -130 {}
N 1040 -60 1040 -130 {}
N 1000 -60 1040 -60 {}
N 1040 -60 1080 -60 {}
N 1120 -30 1120 0 {}
N 1120 -60 1160 -60 {}
N 1160 -60 1160 0 {}
N 1160 0 1120 0 {}
N 960 -30 960 0 {}
N 960 -60 920 -60 {}
N 920 -60 920 0 {}
N 920 0 960 0 {}
N 960 -90 960 -160 {}
N 960 -160 640 -160 {}
N 640 -160 640 -60 {}
T {ct_bias: self-biased PTAT reference} 60 -760 0 0 0.5 0.5 {}
T {enable} 120 -660 0 0 0.4 0.4 {}
T {start-up} 400 -660 0 0 0.4 0.4 {}
T {beta multiplier} 1300 -660 0 0 0.4 0.4 {}
T {outputs} 1660 -660 0 0 0.4 0.4 {}
T {minimum inverter} 240 -60 0 0 0.2 0.2 {}
T {start-up load, W 0.42 L 8 each,
two in series so that XM7
wins once the loop runs} 540 -330 0 0 0.2 0.2 {}
T {off: start
low, minimum} 390 320 0 0 0.2 0.2 {}
T {start sense, W 40 L 1,
twice XM1: holds start
low once running} 640 300 0 0 0.2 0.2 {}
T {kick, W 0.42 L 4:
long for small overshoot} 780 -110 0 0 0.2 0.2 {}
T {W 8 L 8, long:
supply rejection} 1390 -480 0 0 0.2 0.2 {}
T {mirror diode, W 8 L 8:
the bias unit} 1580 -450 0 0 0.2 0.2 {}
T {iptat source, W 32 L 8: four units,
about 10 uA, cancels the
comparator delay drift} 1780 -440 0 0 0.2 0.2 {}
T {cascode diode, W 10 L 1:
XM1 and XM2 drains equal} 1180 -200 0 0 0.2 0.2 {}
T {cascode, W 10 L 1:
supply rejection} 1590 -190 0 0 0.2 0.2 {}
T {XM1 the unit, W 20 L 1 nf 4,
XM2 K = 8, W 160 L 1 nf 32:
both in weak inversion} 1600 90 0 0 0.2 0.2 {}
T {res_high_po, W 0.69 L 58:
iptat = n Vt ln K / R} 1600 250 0 0 0.2 0.2 {}
T {off: vn low,
minimum} 720 170 0 0 0.2 0.2 {}
T {off: tail_ota high,
minimum} 1940 -150 0 0 0.2 0.2 {}
T {kill sense, W 2 L 8:
a quarter of XM4} 900 -490 0 0 0.2 0.2 {}
T {sense diode, W 0.42 L 1:
XM17 copies its current
about ten times} 1180 -20 0 0 0.2 0.2 {}
T {start kill, W 4 L 1:
stops the kick once
the mirror conducts} 980 -240 0 0 0.2 0.2 {}
