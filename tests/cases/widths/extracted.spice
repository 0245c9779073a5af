* Flat extracted netlist of a four-finger pair, written here for the width parser tests

X0 source source source body sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 source inp outp body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 outn inn source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X4 source inn outn body sky130_fd_pr__nfet_01v8_lvt
+ ad=0 pd=0 as=0 ps=0 w=1 l=0.5
X5 outn inn source body sky130_fd_pr__nfet_01v8_lvt w=1u l=0.5u
X6 source inn outn body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X7 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X8 source inp outp body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X9 source source source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
