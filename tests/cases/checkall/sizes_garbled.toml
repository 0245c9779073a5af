# ----------------------------------------------------------------------------
# sizes_garbled.toml : a size table cut off inside its first entry
# ----------------------------------------------------------------------------

[t]
primitive = "pair
device    = "nfet_01v8"
