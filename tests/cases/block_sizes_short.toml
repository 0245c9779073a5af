# ----------------------------------------------------------------------------
# block_sizes_short.toml : block_small without xtail
# ----------------------------------------------------------------------------

[xpair]
primitive = "pair"
device    = "nfet_01v8"
w         = 8.0
l         = 0.5
nf        = 4
rows      = 1

[xload]
primitive = "mirror"
device    = "pfet_01v8"
w         = 4.0
l         = 1.0
nf        = 2
ratio     = 1
rows      = 1

