v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=gate dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=top dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iptat dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=icharge dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=tail_a dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=tail_b dir=out}
B 5 117.5 57.5 122.5 62.5 {name=pg dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=sfo dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=ready dir=out}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 118 0 0 0.2 0.2 {}
T {en} -95 -70 0 0 0.2 0.2 {}
T {iptat} -95 -30 0 0 0.2 0.2 {}
T {gate} -95 10 0 0 0.2 0.2 {}
T {top} -95 50 0 0 0.2 0.2 {}
T {icharge} 95 -110 0 1 0.2 0.2 {}
T {tail_a} 95 -70 0 1 0.2 0.2 {}
T {tail_b} 95 -30 0 1 0.2 0.2 {}
T {ready} 95 10 0 1 0.2 0.2 {}
T {pg} 95 50 0 1 0.2 0.2 {}
T {sfo} 95 90 0 1 0.2 0.2 {}
T {@symname} -45 -110 0 0 0.25 0.25 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
