[mirror_small]
primitive = "mirror"
device    = "nokit"
w         = 4.0
l         = 1.0
nf        = 4
ratio     = 2
rows      = 1
