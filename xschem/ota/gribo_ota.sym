v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist gribo_ota"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdd dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inn dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vcm dir=in}
T {vdd} -95 -54 0 0 0.2 0.2 {}
T {inp} -95 -34 0 0 0.2 0.2 {}
T {inn} -95 -14 0 0 0.2 0.2 {}
T {ibias} -95 6 0 0 0.2 0.2 {}
T {vcm} -95 26 0 0 0.2 0.2 {}
T {vss} -95 46 0 0 0.2 0.2 {}
T {outp} 95 -14 0 1 0.2 0.2 {}
T {outn} 95 6 0 1 0.2 0.2 {}
T {gribo_ota} -30 -70 0 0 0.3 0.3 {}
T {@name} 100 -96 0 1 0.2 0.2 {}
