# ----------------------------------------------------------------------------
# block_sizes_primitive.toml : block_small with xload a cascode mirror
# ----------------------------------------------------------------------------

[xpair]
primitive = "pair"
device    = "nfet_01v8"
w         = 8.0
l         = 0.5
nf        = 4
rows      = 1

[xload]
primitive = "cascode_mirror"
device    = "pfet_01v8"
w         = 4.0
l         = 1.0
nf        = 2
ratio     = 1
rows      = 1

[xtail]
primitive = "mirror"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 1.0
nf        = 2
ratio     = 2
rows      = 1
