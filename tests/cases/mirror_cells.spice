* mirror_cells.spice : mirror subcircuits for the drain source resistor edit
.subckt mirror_small in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
.ends
.subckt mirror_medium in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=8 nf=8 m=1
.ends
.subckt mirror_split in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2A out in source body sky130_fd_pr__nfet_01v8
+ L=1 W=2 nf=2 m=1
XM2B out in source body sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
.ends
.subckt mirror_nodrain in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
.ends
.subckt mirror_moved in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in tail body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
R1 tail source 1
.ends
.subckt mirror_noport in out vss body
XM1 in in vss body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in vss body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
.ends
.subckt mirror_unended in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
.subckt mirror_after in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
.ends
.subckt mirror_open in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1
