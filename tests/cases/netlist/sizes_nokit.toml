[pair_small]
primitive = "pair"
device    = "nokit"
w         = 4.0
l         = 0.5
nf        = 4
rows      = 1
