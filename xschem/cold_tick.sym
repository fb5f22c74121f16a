v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 100 0 120 0 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vref dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=en dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=code0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=code1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=code2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=code3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=code4 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=code5 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=clk_out dir=out}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 158 0 0 0.2 0.2 {}
T {vref} -95 -150 0 0 0.2 0.2 {}
T {en} -95 -110 0 0 0.2 0.2 {}
T {code0} -95 -70 0 0 0.2 0.2 {}
T {code1} -95 -30 0 0 0.2 0.2 {}
T {code2} -95 10 0 0 0.2 0.2 {}
T {code3} -95 50 0 0 0.2 0.2 {}
T {code4} -95 90 0 0 0.2 0.2 {}
T {code5} -95 130 0 0 0.2 0.2 {}
T {clk_out} 95 -10 0 1 0.2 0.2 {}
T {@symname} -45 -150 0 0 0.25 0.25 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
