* ----------------------------------------------------------------------------
* swing_standin.spice : behavioral gribo_ota with a tanh output law
* ----------------------------------------------------------------------------
* The differential output follows vs*tanh(gain*vid/vs), with vs_high for a
* positive and vs_low for a negative input, clipped hard at +-clip, and the
* common mode sits at vcm.
* Each output integrates its error from the law into cint through a
* transconductance that places the pole at pole Hz (with cint alone), so the
* DC output is exactly the law's.

.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
+ vs_high=2 vs_low=2 gain=1e5 clip=1e3 pole=100 cint=1n

* Law
Bshaped  shaped vss    v = v(inp, inn) >= 0 ? vs_high*tanh(gain*v(inp, inn)/vs_high)
+                                           : vs_low*tanh(gain*v(inp, inn)/vs_low)
Blaw     law    vss    v = max(-clip, min(clip, v(shaped)))

* Output integrators
Bp       vss    outp   i = {2*pi*pole*cint}*(v(vcm) + v(law)/2 - v(outp))
Bn       vss    outn   i = {2*pi*pole*cint}*(v(vcm) - v(law)/2 - v(outn))
Cp       outp   vss    {cint}
Cn       outn   vss    {cint}

* Reference input, near an nfet's diode voltage at 10 uA
Rbias    ibias  vss    60k
.ends
