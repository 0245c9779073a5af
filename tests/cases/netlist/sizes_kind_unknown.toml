[tub_n_small]
primitive = "isolated_well"
kind      = "deep"
device    = "nfet_01v8_lvt"
w         = 2.0
l         = 0.15
nf        = 2
