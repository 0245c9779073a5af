* op_wrong_nets : a subcircuit called with one net too few
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
xm1 xp xn vss gribo_ota_xm1
.ends

.subckt gribo_ota_xm1 xp xn ibias vss
XM1a xp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XM1b xn ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
