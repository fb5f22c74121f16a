v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=set dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=reset dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=steer_a dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=steer_b dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=reset_a dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=reset_b dir=out}
B 5 97.5 17.5 102.5 22.5 {name=clk dir=out}
B 5 97.5 57.5 102.5 62.5 {name=q dir=out}
B 5 97.5 77.5 102.5 82.5 {name=qb dir=out}
T {vdd} 4 -155 0 0 0.2 0.2 {}
T {vss} 4 140 0 0 0.2 0.2 {}
T {en} -75 -67 0 0 0.2 0.2 {}
T {set} -75 -27 0 0 0.2 0.2 {}
T {reset} -75 13 0 0 0.2 0.2 {}
T {steer_a} 75 -107 0 1 0.2 0.2 {}
T {steer_b} 75 -87 0 1 0.2 0.2 {}
T {reset_a} 75 -47 0 1 0.2 0.2 {}
T {reset_b} 75 -27 0 1 0.2 0.2 {}
T {clk} 75 13 0 1 0.2 0.2 {}
T {q} 75 53 0 1 0.2 0.2 {}
T {qb} 75 73 0 1 0.2 0.2 {}
T {@symname} -30 110 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
