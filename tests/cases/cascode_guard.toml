# ----------------------------------------------------------------------------
# cascode_guard.toml : cascode bench with one reference input forced
# ----------------------------------------------------------------------------
# tests/test_mirror_bench.py writes a copy of benches/cascode.sp with one more
# source into -D deck=FILE and runs it by signoff sim on the schematics.

include = "signoff/primitives.limits.toml"

[vars]
netlists = "build/netlist"
deck     = "benches/cascode.sp"

[library]
cells     = ["cascode_small", "cascode_medium", "cascode_large", "cascode_pfet_medium",
             "cascode_pfet_std"]
layout    = ""
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "cascode"
deck = "$deck"
