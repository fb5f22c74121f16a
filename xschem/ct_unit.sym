v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -8 30 -8 {}
L 4 0 8 30 8 {}
L 4 15 -20 15 -8 {}
L 4 15 8 15 20 {}
L 4 0 60 0 40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=node dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=gate dir=in}
T {vss} 4 40 0 0 0.2 0.2 {}
T {node} 4 -55 0 0 0.2 0.2 {}
T {gate} -35 -7 0 0 0.2 0.2 {}
T {@symname} -85 45 0 0 0.2 0.2 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
