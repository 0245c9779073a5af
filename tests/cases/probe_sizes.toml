# ----------------------------------------------------------------------------
# probe_sizes.toml : off-table sizes that every primitive must draw cleanly
# ----------------------------------------------------------------------------
# Sizes that no library cell uses: short gates over two rows, odd finger
# counts, one finger, the shortest lengths and widths of each device, the
# first length drawn in whole fingers, wide and large devices, mirrors of
# other ratios, rows and devices, and one unit of each device a row crossed
# over two rows (AB over BA) for the pair and both mirrors. make probe
# draws them and runs drc, lvs and pex on them through tests/cases/probe.toml.
[p_short8_2rows]
primitive = "pair"
device    = "nfet_01v8"
w         = 8.0
l         = 0.15
nf        = 8
rows      = 2

[p_pfet_short]
primitive = "pair"
device    = "pfet_01v8"
w         = 4.0
l         = 0.15
nf        = 4
rows      = 1

[p_l026]
primitive = "pair"
device    = "nfet_01v8"
w         = 2.0
l         = 0.26
nf        = 4
rows      = 1

[p_plvt_min]
primitive = "pair"
device    = "pfet_01v8_lvt"
w         = 1.68
l         = 0.35
nf        = 4
rows      = 1

[g_nf1]
primitive = "guard_ring"
device    = "nfet_01v8"
w         = 0.42
l         = 0.15
nf        = 1

[g_odd]
primitive = "guard_ring"
device    = "pfet_01v8"
w         = 3.0
l         = 0.15
nf        = 3

[g_wide]
primitive = "guard_ring"
device    = "nfet_01v8_lvt"
w         = 40.0
l         = 2.0
nf        = 4

[g_plvt]
primitive = "guard_ring"
device    = "pfet_01v8_lvt"
w         = 1.0
l         = 0.35
nf        = 1

[t_n_short4]
primitive = "isolated_well"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 0.15
nf        = 4
kind      = "n"

[t_n_std]
primitive = "isolated_well"
device    = "nfet_01v8"
w         = 1.0
l         = 0.15
nf        = 1
kind      = "n"

[t_n_odd]
primitive = "isolated_well"
device    = "nfet_01v8"
w         = 6.0
l         = 0.5
nf        = 3
kind      = "n"

[t_p_std_short]
primitive = "isolated_well"
device    = "pfet_01v8"
w         = 2.0
l         = 0.15
nf        = 2
kind      = "p"

[t_p_odd]
primitive = "isolated_well"
device    = "pfet_01v8_lvt"
w         = 3.0
l         = 0.35
nf        = 3
kind      = "p"

[t_n_big]
primitive = "isolated_well"
device    = "nfet_01v8_lvt"
w         = 40.0
l         = 4.0
nf        = 8
kind      = "n"

[p_wide_finger]
primitive = "pair"
device    = "nfet_01v8"
w         = 80.0
l         = 0.5
nf        = 4
rows      = 1

[g_wide_finger]
primitive = "guard_ring"
device    = "pfet_01v8"
w         = 25.0
l         = 1.0
nf        = 1

[m_short]
primitive = "mirror"
device    = "nfet_01v8"
w         = 2.0
l         = 0.15
nf        = 4
ratio     = 2
rows      = 1

[m_ratio3]
primitive = "mirror"
device    = "nfet_01v8_lvt"
w         = 2.0
l         = 0.5
nf        = 4
ratio     = 3
rows      = 1

[m_pfet_rows2]
primitive = "mirror"
device    = "pfet_01v8"
w         = 4.0
l         = 0.5
nf        = 4
ratio     = 2
rows      = 2

[m_wide]
primitive = "mirror"
device    = "nfet_01v8"
w         = 20.0
l         = 2.0
nf        = 2
ratio     = 4
rows      = 1

[c_short]
primitive = "cascode_mirror"
device    = "nfet_01v8"
w         = 2.0
l         = 0.15
nf        = 4
ratio     = 1
rows      = 1

[c_ratio2_rows2]
primitive = "cascode_mirror"
device    = "nfet_01v8_lvt"
w         = 4.0
l         = 0.5
nf        = 4
ratio     = 2
rows      = 2

[c_pfet]
primitive = "cascode_mirror"
device    = "pfet_01v8"
w         = 4.0
l         = 0.5
nf        = 4
ratio     = 2
rows      = 1

[c_plvt_min]
primitive = "cascode_mirror"
device    = "pfet_01v8_lvt"
w         = 0.84
l         = 0.35
nf        = 2
ratio     = 2
rows      = 1

[p_quad]
primitive = "pair"
device    = "nfet_01v8_lvt"
w         = 6.0
l         = 1.5
nf        = 4
rows      = 2

[m_quad]
primitive = "mirror"
device    = "pfet_01v8"
w         = 2.0
l         = 0.15
nf        = 4
ratio     = 1
rows      = 2

[c_quad]
primitive = "cascode_mirror"
device    = "nfet_01v8_lvt"
w         = 1.68
l         = 2.0
nf        = 4
ratio     = 1
rows      = 2
