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
T {vdd} -95 -44 0 0 0.2 0.2 {}
T {inp} -95 -24 0 0 0.2 0.2 {}
T {inn} -95 -4 0 0 0.2 0.2 {}
T {ibias} -95 16 0 0 0.2 0.2 {}
T {vss} -95 36 0 0 0.2 0.2 {}
T {out} 95 -4 0 1 0.2 0.2 {}
T {block_small} -40 -50 0 0 0.3 0.3 {}
T {@name} 100 -76 0 1 0.2 0.2 {}
