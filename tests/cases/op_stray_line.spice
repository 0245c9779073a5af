* op_stray_line : a line that is neither an element nor a card
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
!XM2 outn inn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
