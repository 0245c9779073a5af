* pair_hand : a short case whose wiring capacitance is summed in its header
* inp is Cw0 + Cw2 = 1.75 fF and inn is Cw1 + Cw2 + Cw4 = 1.80 fF. Cw3 has both
* terminals on inp, and outp and outn carry no capacitor.
.subckt pair_hand inp inn outp outn source body
X0 outp__n0 inp__n3 source body sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 outn__n0 inn__n3 source body sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Rw0 inp inp__n0 12.5
Rw1 inn inn__n0 12.5
Cw0 inp__n0 body 1.5f
Cw1 inn__n0 body 0.0012pF
Cw2 inp__n1 inn__n1 0.25fF
Cw3 inp__n0 inp__n2 9f
Cw4 inn__n2
+ source 3.5e-16
.ends pair_hand
