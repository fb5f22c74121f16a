v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 640 -300 0 1 {name=p4 lab=inp}
C {devices/ipin.sym} 260 -300 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 1300 -160 0 0 {name=p6 lab=out}
C {devices/ipin.sym} 300 -440 0 0 {name=p7 lab=tail}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l2 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l3 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l4 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l5 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l8 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 760 -305 0 1 {name=l9 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l10 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 140 -400 0 0 {name=M_inv_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 120 0 0 {name=M_inv_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -440 0 0 {name=M1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -300 0 1 {name=M2 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -300 0 0 {name=M3 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -160 0 1 {name=M4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=M5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -80 0 0 {name=M6 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -80 0 0 {name=M9 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -80 0 0 {name=M10 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -440 0 0 {name=M7 L=4 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 -350 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -80 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -400 180 -400 {}
N 180 -400 180 -430 {}
N 180 -430 160 -430 {}
N 160 120 180 120 {}
N 180 120 180 150 {}
N 180 150 160 150 {}
N 160 -430 160 -600 {}
N 160 150 160 220 {}
N 120 -400 120 -140 {}
N 120 -140 120 120 {}
N 60 -140 120 -140 {}
N 160 -370 160 -140 {}
N 160 -140 160 90 {}
N 160 -140 220 -140 {}
N 440 -440 460 -440 {}
N 460 -440 460 -470 {}
N 460 -470 440 -470 {}
N 440 -470 440 -600 {}
N 300 -440 400 -440 {}
N 440 -410 440 -370 {}
N 360 -370 440 -370 {}
N 440 -370 520 -370 {}
N 520 -300 500 -300 {}
N 500 -300 500 -330 {}
N 500 -330 520 -330 {}
N 360 -300 380 -300 {}
N 380 -300 380 -330 {}
N 380 -330 360 -330 {}
N 360 -370 360 -330 {}
N 520 -370 520 -330 {}
N 260 -300 320 -300 {}
N 560 -300 640 -300 {}
N 360 -160 340 -160 {}
N 340 -160 340 -130 {}
N 340 -130 360 -130 {}
N 520 -160 540 -160 {}
N 540 -160 540 -130 {}
N 540 -130 520 -130 {}
N 400 -160 440 -160 {}
N 440 -160 480 -160 {}
N 440 -160 440 -220 {}
N 360 -220 440 -220 {}
N 360 -270 360 -220 {}
N 360 -220 360 -190 {}
N 520 -270 520 -230 {}
N 520 -230 520 -190 {}
N 360 -130 360 220 {}
N 520 -130 520 220 {}
N 900 -80 920 -80 {}
N 920 -80 920 -50 {}
N 920 -50 900 -50 {}
N 900 -110 900 -160 {}
N 900 -50 900 220 {}
N 1000 -80 1020 -80 {}
N 1020 -80 1020 -50 {}
N 1020 -50 1000 -50 {}
N 1000 -110 1000 -160 {}
N 1000 -50 1000 220 {}
N 1100 -80 1120 -80 {}
N 1120 -80 1120 -50 {}
N 1120 -50 1100 -50 {}
N 1100 -110 1100 -160 {}
N 1100 -50 1100 220 {}
N 960 -440 980 -440 {}
N 980 -440 980 -470 {}
N 980 -470 960 -470 {}
N 960 -470 960 -600 {}
N 960 -410 960 -380 {}
N 960 -380 960 -160 {}
N 900 -160 960 -160 {}
N 960 -160 1000 -160 {}
N 1000 -160 1100 -160 {}
N 1100 -160 1200 -160 {}
N 1200 -160 1300 -160 {}
N 520 -230 640 -230 {}
N 640 -230 760 -230 {}
N 760 -230 840 -230 {}
N 840 -230 840 -80 {}
N 840 -80 860 -80 {}
N 760 -290 760 -305 {}
N 760 -305 760 -320 {}
N 760 -380 960 -380 {}
N 1200 -80 1220 -80 {}
N 1220 -80 1220 -50 {}
N 1220 -50 1200 -50 {}
N 1200 -160 1200 -110 {}
N 1200 -50 1200 220 {}
N 40 -600 160 -600 {}
N 160 -600 440 -600 {}
N 440 -600 960 -600 {}
N 40 220 160 220 {}
N 160 220 360 220 {}
N 360 220 520 220 {}
N 520 220 900 220 {}
N 900 220 1000 220 {}
N 1000 220 1100 220 {}
N 1100 220 1200 220 {}
T {ct_ota: two-stage Miller OTA} 40 -800 0 0 0.5 0.5 {}
T {enable} 40 -700 0 0 0.4 0.4 {}
T {first stage} 300 -700 0 0 0.4 0.4 {}
T {Miller compensation} 640 -700 0 0 0.4 0.4 {}
T {second stage} 880 -700 0 0 0.4 0.4 {}
T {disable} 1160 -700 0 0 0.4 0.4 {}
T {minimum inverter,
drives XM8 only} 190 -420 0 0 0.2 0.2 {}
T {tail, W 8 L 4: about two units
of ct_bias diode current,
short for less load on tail} 470 -580 0 0 0.2 0.2 {}
T {input pair,
W 4 L 1 each,
well on the sources;
offset drift moves
the string} 170 -250 0 0 0.2 0.2 {}
T {load mirror,
W 4 L 2, lvt:
leaves the pair
its vds at ff} 372 -100 0 0 0.2 0.2 {}
T {source, W 12 L 4:
about three bias units} 990 -540 0 0 0.2 0.2 {}
T {XM6, XM9, XM10: three units
of the load device, each at
the load current, so o1 sits
at o2 in balance} 600 -60 0 0 0.2 0.2 {}
T {nulling resistor R1, W 1 L 30,
in series with C1} 570 -490 0 0 0.2 0.2 {}
T {Miller capacitor C1, 16 x 16 um,
sets the unity-gain frequency} 570 -210 0 0 0.2 0.2 {}
T {off: out low,
follower off} 1240 -80 0 0 0.2 0.2 {}
