* op_short_mos : an M line with no body
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
M1 outp inp vss nch L=1u W=2u
.ends
.model nch nmos level=1
