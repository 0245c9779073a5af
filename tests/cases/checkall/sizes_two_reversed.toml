# ----------------------------------------------------------------------------
# sizes_two_reversed.toml : the drawn test cells u and t, u first
# ----------------------------------------------------------------------------

[u]
primitive = "pair"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
rows      = 1

[t]
primitive = "pair"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
rows      = 1
