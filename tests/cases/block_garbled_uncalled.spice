* block_small : block from block_small.sch, one subcircuit per primitive instance

* block_small_xpair : nfet_01v8 pair from pair.sch, W=8 L=0.5 nf=4 mult=1
.subckt block_small_xpair inp inn outp outn source body
XM1 outp inp source body sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 m=1
XM2 outn inn source body sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 m=1
.ends

* block_small_xload : pfet_01v8 mirror_pfet from mirror_pfet.sch, W=4 L=1 nf=2 ratio=1 mult=1
.subckt block_small_xload in out source body
XM1 in in source body sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 m=1
XM2 out in source body sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 m=1
.ends

* block_small_xtail : nfet_01v8_lvt mirror from mirror.sch, W=4 L=1 nf=2 ratio=2 mult=1
.subckt block_small_xtail in out source body
XM1 in in source body sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=2 m=1
XM2 out in source body sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4 m=1
.ends

.subckt block_small vdd vss inp inn out ibias
xpair inp inn load out tail vss block_small_xpair
xload load out vdd vdd block_small_xload
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
