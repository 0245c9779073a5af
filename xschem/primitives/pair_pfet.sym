v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult device=@device"
template="name=x1 W=4 L=0.5 nf=4 mult=1 device=pfet_01v8_lvt"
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
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=source dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=body dir=inout}
T {inp} -95 -44 0 0 0.2 0.2 {}
T {inn} -95 -24 0 0 0.2 0.2 {}
T {outp} 95 -44 0 1 0.2 0.2 {}
T {outn} 95 -24 0 1 0.2 0.2 {}
T {source} -95 16 0 0 0.2 0.2 {}
T {body} -95 36 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 100 -76 0 1 0.2 0.2 {}
T {W=@W L=@L nf=@nf mult=@mult} -100 64 0 0 0.2 0.2 {layer=13}
