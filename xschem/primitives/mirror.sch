v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Interdigitated current mirror, n-channel. The output device is ratio times the reference. Layout dummies are not drawn.} -140 -300 0 0 0.3 0.3 {}
N 20 0 100 0 {lab=in}
N 100 0 180 0 {lab=in}
N -20 -80 -20 -30 {lab=in}
N -20 -80 100 -80 {lab=in}
N 100 -80 100 0 {lab=in}
N -20 -220 -20 -80 {lab=in}
N 220 -220 220 -30 {lab=out}
N -20 30 -20 80 {lab=source}
N 220 30 220 80 {lab=source}
N -20 80 100 80 {lab=source}
N 100 80 220 80 {lab=source}
N 100 80 100 120 {lab=source}
N -60 0 -20 0 {lab=body}
N 220 0 260 0 {lab=body}
N -60 0 -60 160 {lab=body}
N -60 160 100 160 {lab=body}
N 100 160 260 160 {lab=body}
N 260 0 260 160 {lab=body}
N 100 160 100 200 {lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 1 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W="'W*ratio'"
L=L
nf="'nf*ratio'"
mult=mult
ad="'int((nf*ratio+1)/2) * W/nf * 0.29'"
pd="'2*int((nf*ratio+1)/2) * (W/nf + 0.29)'"
as="'int((nf*ratio+2)/2) * W/nf * 0.29'"
ps="'2*int((nf*ratio+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / (W*ratio)'" nrs="'0.29 / (W*ratio)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {ipin.sym} -20 -220 0 0 {name=p1 lab=in}
C {opin.sym} 220 -220 0 0 {name=p2 lab=out}
C {iopin.sym} 100 120 0 0 {name=p3 lab=source}
C {iopin.sym} 100 200 0 0 {name=p4 lab=body}
