# ----------------------------------------------------------------------------
# ota_stability.toml : OTA schematic runs that no row judges
# ----------------------------------------------------------------------------
# The open-loop variant is the second route of the loop bench's margin, and
# sf is a corner outside the specification's table, so both run by signoff
# sim alone.

include = "signoff/ota.limits.toml"

[library]
cells     = ["gribo_ota"]
layout    = ""
schematic = "build/netlist/gribo_ota.spice"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.8
temp    = 27

[[bench]]
name       = "startup"
deck       = "benches/startup.sp"
as_printed = ["kick_still_mv", "ramp_still_mv", "down_still_mv", "kick_mv", "err_mv", "down_mv"]

[[bench]]
name = "open_loop"
deck = "benches/variants/ota_open_loop.sp"
