# ----------------------------------------------------------------------------
# tub_op.toml : schematic run of the tub operating-point variant
# ----------------------------------------------------------------------------
# signoff run judges only benches that a row names, so this variant runs by
# signoff sim alone. Set -D netlists=FOLDER to point at other netlists.

include = "signoff/primitives.limits.toml"

[vars]
netlists = "build/netlist"

[library]
cells     = ["tub_n_small", "tub_n_medium", "tub_n_large",
             "tub_p_small", "tub_p_medium", "tub_p_large"]
layout    = ""
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "tub_op"
deck = "benches/variants/tub_op.sp"
