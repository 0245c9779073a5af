* op_garbled_quote : a parameter whose quote is never closed
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=1 W='2*nf nf=1
.ends
