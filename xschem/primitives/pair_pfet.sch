v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-centroid pair, p-channel. Layout dummies tie gate, source and drain to source and are not drawn.} -140 -220 0 0 0.3 0.3 {}
N -100 0 -20 0 {lab=inp}
N 260 0 340 0 {lab=inn}
N 20 30 20 100 {lab=outp}
N 220 30 220 100 {lab=outn}
N 20 0 120 0 {lab=body}
N 120 0 220 0 {lab=body}
N 120 0 120 50 {lab=body}
N 20 -80 20 -30 {lab=source}
N 220 -80 220 -30 {lab=source}
N 20 -80 120 -80 {lab=source}
N 120 -80 220 -80 {lab=source}
N 120 -120 120 -80 {lab=source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 1 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {ipin.sym} -100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 340 0 0 1 {name=p2 lab=inn}
C {opin.sym} 20 100 0 0 {name=p3 lab=outp}
C {opin.sym} 220 100 0 1 {name=p4 lab=outn}
C {iopin.sym} 120 -120 0 0 {name=p5 lab=source}
C {iopin.sym} 120 50 0 0 {name=p6 lab=body}
