[mirror_small]
primitive = "mirror"
device    = "nfet_01v8"
w         = 4.0
l         = 1.0
nf        = 4
rows      = 1
