v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolated p-well in deep n-well. tub and sub are tap rings with no device.} -140 -220 0 0 0.3 0.3 {}
N -100 0 -20 0 {lab=g}
N 20 -100 20 -30 {lab=d}
N 20 30 20 100 {lab=s}
N 20 0 100 0 {lab=body}
N 100 160 160 160 {lab=tub}
N 100 200 160 200 {lab=sub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=W
L=L
nf=nf
mult=mult
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -100 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 100 0 0 {name=p3 lab=s}
C {iopin.sym} 100 0 0 1 {name=p4 lab=body}
C {iopin.sym} 160 160 0 1 {name=p5 lab=tub}
C {iopin.sym} 160 200 0 1 {name=p6 lab=sub}
