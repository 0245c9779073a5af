[pair_small]
primitive = "pair"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 0.5
nf        = 4
ratio     = 2
rows      = 1
