# ----------------------------------------------------------------------------
# cascode_op.toml : schematic run of the cascode operating-point variant
# ----------------------------------------------------------------------------
# signoff run judges only benches that a row names, so this variant runs by
# signoff sim alone. Set -D netlists=FOLDER to point at other netlists.

include = "signoff/primitives.limits.toml"

[vars]
netlists = "build/netlist"

[library]
cells     = ["cascode_small", "cascode_medium", "cascode_large", "cascode_pfet_medium",
             "cascode_pfet_std"]
layout    = ""
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "cascode_op"
deck = "benches/variants/cascode_op.sp"
