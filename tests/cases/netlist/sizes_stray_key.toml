[guard_small]
primitive = "guard_ring"
device    = "nfet_01v8"
w         = 2.0
l         = 0.5
nf        = 2
rows      = 1
