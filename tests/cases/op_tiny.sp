* op_tiny : forward body bias of one nfet and one pfet in weak inversion
* The nfet body sits 250 mV above its source and the pfet source 250 mV
* above its well. ngspice reads vbs past the source resistance, so both gates
* sit 0.4 V from their sources to keep that drop under 0.1 mV.

Vd    d    0  1.0
Vg    g    0  0.6
Vs    s    0  0.2
Vb    b    0  0.45
Vdp   dp   0  0.8
Vgp   gp   0  1.2
Vsp   sp   0  1.6
Vbp   bp   0  1.35

xtiny d g s b dp gp sp bp op_tiny

.control
op
.endc

.end
