* op_unknown_subckt : a call of a subcircuit that is not in the netlist
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
xm1 xp xn ibias vss gribo_ota_xm1
xm2 outp outn xp xn vcm vss gribo_ota_xm2
.ends

.subckt gribo_ota_xm1 xp xn ibias vss
XM1a xp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XM1b xn ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
