* sections of a combined model library, in the form of the kit's

* Typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

* Typical corner with mismatch (tt_mm)
.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1x
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
