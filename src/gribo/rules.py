# ----------------------------------------------------------------------------
# rules.py : SKY130 layout rules that placement needs, in nm
# ----------------------------------------------------------------------------
# Values follow the kit's Magic rule deck. Contact areas are Magic's: a via1
# area carries its own metal borders, so its size is the cut plus both borders.

# Local interconnect
LI_WIDTH          = 170
LI_SPACE          = 170

# Metal 1 and its contacts
M1_WIDTH          = 140
M1_SPACE          = 140
MCON_SIZE         = 170
MCON_M1_END       = 60

# Metal 2 and via 1
M2_WIDTH          = 140
M2_SPACE          = 140
VIA1_CUT          = 150
VIA1_BORDER       = 55
VIA1_END          = 85

# Metal 3 and via 2
M3_WIDTH          = 300
M3_SPACE          = 300
VIA2_CUT          = 200
VIA2_BORDER       = 40
VIA2_END          = 85

# Taps and wells
TAP_WIDTH         = 410
DIFF_TAP_SPACE    = 270
NWELL_ENCLOSE_TAP = 180
NWELL_ENCLOSE_DIFF = 180
LICON_SIZE        = 170
PTAP_NWELL_SPACE  = 130    # diff/tap.11
LATCHUP_REACH     = 15000  # LU.2, LU.2.1, LU.3 (tap contact centre to diffusion)

# Deep n-well
DNWELL_WIDTH      = 3000   # dnwell.2 in Magic, dnwell.1 in KLayout
NWELL_OVER_DNWELL = 400    # nwell.5a (n-well beyond the deep n-well edge)
DNWELL_OVER_NWELL = 1030   # nwell.5a, nwell.6 (n-well inside the deep n-well edge)

# Via areas as Magic draws them (metal borders included)
VIA1_AREA_SHORT   = VIA1_CUT + 2 * VIA1_BORDER
VIA1_AREA_LONG    = VIA1_CUT + 2 * VIA1_END
VIA2_AREA_SHORT   = VIA2_CUT + 2 * VIA2_BORDER
VIA2_AREA_LONG    = VIA2_CUT + 2 * VIA2_END
