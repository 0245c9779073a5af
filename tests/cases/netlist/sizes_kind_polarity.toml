[tub_n_small]
primitive = "isolated_well"
kind      = "n"
device    = "pfet_01v8_lvt"
w         = 2.0
l         = 0.35
nf        = 2
