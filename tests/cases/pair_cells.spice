* pair_cells.spice : pair subcircuits for the source resistor edit
.subckt pair_small inp inn outp outn source body
XMA outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
.ends
.subckt pair_medium inp inn outp outn source body
XMA outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 m=1
XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 m=1
.ends
.subckt pair_split inp inn outp outn source body
XMA1 outp inp source body sky130_fd_pr__nfet_01v8_lvt
+ L=0.5 W=2 nf=2 m=1
XMB1 outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=2 m=1
XMB2 outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=2 m=1
XMA2 outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=2 m=1
.ends
.subckt pair_nogate inp inn outp outn source body
XMA outp inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
.ends
.subckt pair_moved inp inn outp outn source body
XMA outp inp tail body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
R1 tail source 1
.ends
.subckt pair_open inp inn outp outn source body
XMA outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1
