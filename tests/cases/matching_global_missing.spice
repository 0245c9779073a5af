* matching constants in the form of the kit's global model parameters

.option scale=1.0u
.options parser scale=1.0u

.param
+ sw_tox_lv_nom = 4.148E-09
+ sw_tox_hv_nom = 11.60E-09

.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt = 5.500e-03 ;  Pmos HighVt VT
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor
