# ----------------------------------------------------------------------------
# block_sizes_device.toml : block_small with xpair of nfet_01v8_lvt
# ----------------------------------------------------------------------------

[xpair]
primitive = "pair"
device    = "nfet_01v8_lvt"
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

[xtail]
primitive = "mirror"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 1.0
nf        = 2
ratio     = 2
rows      = 1
