* Reference netlist of a four-finger pair, written here for the width parser tests
.subckt pair_case inp inn outp outn source body
XM1 outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
XM2 outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
.ends
