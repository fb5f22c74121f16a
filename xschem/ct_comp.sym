v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 80 0 {}
L 4 -60 70 80 0 {}
L 4 0 -100 0 -40 {}
L 4 0 100 0 40 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 40 -60 40 {}
L 4 100 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=tail dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {vdd} 4 -95 0 0 0.2 0.2 {}
T {vss} 4 80 0 0 0.2 0.2 {}
T {inp} -55 -47 0 0 0.2 0.2 {}
T {inn} -55 -27 0 0 0.2 0.2 {}
T {tail} -55 33 0 0 0.2 0.2 {}
T {out} 75 -7 0 1 0.2 0.2 {}
T {+} -22 -48 0 0 0.25 0.25 {}
T {-} -22 -28 0 0 0.25 0.25 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 30 -50 0 0 0.2 0.2 {}
