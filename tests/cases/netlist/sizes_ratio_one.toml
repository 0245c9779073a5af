[cascode_small]
primitive = "cascode_mirror"
device    = "nfet_01v8"
w         = 4.0
l         = 1.0
nf        = 4
ratio     = 1
rows      = 1
