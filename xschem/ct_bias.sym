v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=tail_ota dir=out}
B 5 97.5 17.5 102.5 22.5 {name=iptat dir=out}
T {vdd} 4 -75 0 0 0.2 0.2 {}
T {vss} 4 62 0 0 0.2 0.2 {}
T {en} -75 -8 0 0 0.2 0.2 {}
T {tail_ota} 75 -28 0 1 0.2 0.2 {}
T {iptat} 75 12 0 1 0.2 0.2 {}
T {@symname} -30 20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
