v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 0 -60 0 -20 {}
L 4 0 60 0 20 {}
L 4 -60 0 -40 0 {}
L 4 60 0 40 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {vdd} 4 -55 0 0 0.2 0.2 {}
T {vss} 4 40 0 0 0.2 0.2 {}
T {in} -35 -7 0 0 0.2 0.2 {}
T {out} 35 -7 0 1 0.2 0.2 {}
T {@symname} -90 45 0 0 0.2 0.2 {}
T {@name} 20 -45 0 0 0.2 0.2 {}
