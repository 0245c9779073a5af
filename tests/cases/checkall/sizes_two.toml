# ----------------------------------------------------------------------------
# sizes_two.toml : size table of the drawn test cells t and u
# ----------------------------------------------------------------------------

[t]
primitive = "pair"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
rows      = 1

[u]
primitive = "pair"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
rows      = 1
