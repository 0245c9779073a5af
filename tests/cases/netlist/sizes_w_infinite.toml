[pair_small]
primitive = "pair"
device    = "nfet_01v8_lvt"
w         = inf
l         = 0.5
nf        = 4
rows      = 1
