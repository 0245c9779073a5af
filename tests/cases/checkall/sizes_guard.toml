# ----------------------------------------------------------------------------
# sizes_guard.toml : one guard ring cell g beside the pair cell t
# ----------------------------------------------------------------------------

[t]
primitive = "pair"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
rows      = 1

[g]
primitive = "guard_ring"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
