[input_pair]
primitive = "differential_pair"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 0.5
nf        = 4
rows      = 1
