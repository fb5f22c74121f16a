v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 120 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 160 -420 0 0 {name=p3 lab=in}
C {devices/opin.sym} 920 -420 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -500 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -340 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 500 -420 0 0 {name=l1 sig_type=std_logic lab=mid}
T {clock output buffer, latch clk to clk_out} 120 -720 0 0 0.4 0.4 {}
T {input stage} 260 -660 0 0 0.3 0.3 {}
T {output stage} 700 -660 0 0 0.3 0.3 {}
T {W 0.84, small, so the latch's
clock driver sees about 2 fF} 390 -580 0 0 0.2 0.2 {}
T {W 0.42, minimum} 390 -280 0 0 0.2 0.2 {}
T {W 4, near five times the
input stage, for 100 fF} 830 -580 0 0 0.2 0.2 {}
T {W 2, half the pfet} 830 -280 0 0 0.2 0.2 {}
N 120 -600 320 -600 {lab=vdd}
N 320 -600 360 -600 {lab=vdd}
N 360 -600 760 -600 {lab=vdd}
N 760 -600 800 -600 {lab=vdd}
N 120 -240 320 -240 {lab=vss}
N 320 -240 360 -240 {lab=vss}
N 360 -240 760 -240 {lab=vss}
N 760 -240 800 -240 {lab=vss}
N 320 -530 320 -600 {lab=vdd}
N 320 -500 360 -500 {lab=vdd}
N 360 -500 360 -600 {lab=vdd}
N 320 -310 320 -240 {lab=vss}
N 320 -340 360 -340 {lab=vss}
N 360 -340 360 -240 {lab=vss}
N 760 -530 760 -600 {lab=vdd}
N 760 -500 800 -500 {lab=vdd}
N 800 -500 800 -600 {lab=vdd}
N 760 -310 760 -240 {lab=vss}
N 760 -340 800 -340 {lab=vss}
N 800 -340 800 -240 {lab=vss}
N 280 -500 260 -500 {lab=in}
N 260 -500 260 -420 {lab=in}
N 260 -420 260 -340 {lab=in}
N 260 -340 280 -340 {lab=in}
N 160 -420 260 -420 {lab=in}
N 720 -500 700 -500 {lab=mid}
N 700 -500 700 -420 {lab=mid}
N 700 -420 700 -340 {lab=mid}
N 700 -340 720 -340 {lab=mid}
N 320 -470 320 -420 {lab=mid}
N 320 -420 320 -370 {lab=mid}
N 320 -420 500 -420 {lab=mid}
N 500 -420 700 -420 {lab=mid}
N 760 -470 760 -420 {lab=out}
N 760 -420 760 -370 {lab=out}
N 760 -420 920 -420 {lab=out}
