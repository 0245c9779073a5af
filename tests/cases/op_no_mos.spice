* op_no_mos : gribo_ota with resistors only
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
Rp outp vcm 20k
Rn outn vcm 20k
Rb ibias vss 78k
.ends
