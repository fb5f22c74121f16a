v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 80 0 60 {}
L 4 80 0 60 0 {}
L 4 0 -80 0 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=node dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=icharge dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=steer dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=reset dir=in}
T {vss} 4 60 0 0 0.2 0.2 {}
T {node} 55 -7 0 1 0.2 0.2 {}
T {icharge} 4 -75 0 0 0.2 0.2 {}
T {steer} -55 -27 0 0 0.2 0.2 {}
T {reset} -55 13 0 0 0.2 0.2 {}
T {@symname} -35 30 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
