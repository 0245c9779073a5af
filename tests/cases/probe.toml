# ----------------------------------------------------------------------------
# probe.toml : drc, lvs and pex of the off-table sizes
# ----------------------------------------------------------------------------
# Run by make probe with --only drc,lvs,pex: these cells have no bench.

include = "signoff/primitives.limits.toml"

[library]
cells      = ["p_short8_2rows", "p_pfet_short", "p_l026", "p_plvt_min", "g_nf1", "g_odd",
              "g_wide", "g_plvt", "t_n_short4", "t_n_std", "t_n_odd", "t_p_std_short",
              "t_p_odd", "t_n_big", "p_wide_finger", "g_wide_finger",
              "m_short", "m_ratio3", "m_pfet_rows2", "m_wide",
              "c_short", "c_ratio2_rows2", "c_pfet", "c_plvt_min",
              "p_quad", "m_quad", "c_quad"]
layout     = "build/probe/gds/{cell}.gds"
schematic  = "build/probe/netlist/{cell}.spice"
parasitics = "rc"
