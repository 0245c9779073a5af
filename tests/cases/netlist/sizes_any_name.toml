[input_pair]
primitive = "pair"
device    = "nfet_01v8"
w         = 4.0
l         = 0.5
nf        = 4
rows      = 1

[boost_well]
primitive = "isolated_well"
kind      = "n"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 0.5
nf        = 2
