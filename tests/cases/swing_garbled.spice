* ----------------------------------------------------------------------------
* swing_garbled.spice : stand-in cut off in its law, without .ends
* ----------------------------------------------------------------------------

.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
+ vs_high=2 vs_low=2 gain=1e5 clip=1e3 pole=100 cint=1n

* Law
Blaw     law    vss    v = v(inp, inn) >= 0 ? vs_high*tanh(gain*v(inp
