* op_mlines : M lines whose polarity comes from .model cards, nested one level
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
xm1 outp outn inp inn tail vss gribo_ota_xm1
M5 tail ibias vss vss nch L=1u
+ W=4u
M6 outp vcm vdd vdd pch L=1u W=8u
.ends

.subckt gribo_ota_xm1 outp outn inp inn tail body
M1 outp inp tail body nch L=1u W=2u
M2 outn inn tail body nch L=1u W=2u
.ends

.model nch nmos level=1
.model pch pmos level=1
