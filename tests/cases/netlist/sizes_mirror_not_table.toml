mirror_small = "mirror"

[mirror_medium]
primitive = "mirror"
device    = "nfet_01v8"
w         = 4.0
l         = 1.0
nf        = 4
ratio     = 2
rows      = 1
