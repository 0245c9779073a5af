v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult device=@device"
template="name=x1 W=2 L=0.15 nf=2 mult=1 device=nfet_01v8_lvt"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 100 -80 120 -80 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -60 120 -60 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 -20 -100 -20 {}
B 5 117.5 -82.5 122.5 -77.5 {name=d dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=g dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=s dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=body dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=tub dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sub dir=inout}
T {d} 95 -84 0 1 0.2 0.2 {}
T {g} -95 -84 0 0 0.2 0.2 {}
T {s} 95 -64 0 1 0.2 0.2 {}
T {body} -95 -64 0 0 0.2 0.2 {}
T {tub} -95 -44 0 0 0.2 0.2 {}
T {sub} -95 -24 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 100 -116 0 1 0.2 0.2 {}
T {W=@W L=@L nf=@nf mult=@mult} -100 104 0 0 0.2 0.2 {layer=13}
