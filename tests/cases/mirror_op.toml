# ----------------------------------------------------------------------------
# mirror_op.toml : schematic run of the mirror operating-point variant
# ----------------------------------------------------------------------------
# signoff run judges only benches that a row names, so this variant runs by
# signoff sim alone. Set -D netlists=FOLDER to point at other netlists.

include = "signoff/primitives.limits.toml"

[vars]
netlists = "build/netlist"

[library]
cells     = ["mirror_small", "mirror_medium", "mirror_large", "mirror_pfet_medium"]
layout    = ""
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "mirror_op"
deck = "benches/variants/mirror_op.sp"
