* op_kit_nets : a kit nfet called with three nets
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
XM1 outp inp vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
