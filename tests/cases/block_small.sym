v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist block_small"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
T {vdd} -95 -44 0 0 0.2 0.2 {}
T {inp} -95 -24 0 0 0.2 0.2 {}
T {inn} -95 -4 0 0 0.2 0.2 {}
T {ibias} -95 16 0 0 0.2 0.2 {}
T {vss} -95 36 0 0 0.2 0.2 {}
T {out} 95 -4 0 1 0.2 0.2 {}
T {block_small} -40 -50 0 0 0.3 0.3 {}
T {@name} 100 -76 0 1 0.2 0.2 {}
