* cascode : ratio error of the cascoded mirrors
* ----------------------------------------------------------------------------
* cascode.sp : output current against ratio times the reference, every cascode
* ----------------------------------------------------------------------------
* Each mirror takes its nominal reference current, and an ideal source holds
* its output at the reference's own drain voltage, so that only the layout can
* make an error. The cascode gate sits a fixed step beyond in, which sets the
* lower devices' drains near half of in. Figures print in the order small,
* medium, large, pfet medium.

.param iref_small  = 20u
.param iref_medium = 40u
.param iref_large  = 80u
.param iref_pfet   = 10u
.param step_n      = 0.45
.param step_p      = 0.40

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vvdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* cascode_small
* ----------------------------------------------------------------------------

Xsmall   in_s    out_s  cg_s   0     0  cascode_small
Iref_s   vdd     ref_s  {iref_small}
Vref_s   ref_s   in_s   0
Bcg_s    cg_s    0      v = v(in_s) + step_n
Ehold_s  hold_s  0      in_s   0     1
Vout_s   hold_s  out_s  0

* ----------------------------------------------------------------------------
* cascode_medium
* ----------------------------------------------------------------------------

Xmedium  in_m    out_m  cg_m   0     0  cascode_medium
Iref_m   vdd     ref_m  {iref_medium}
Vref_m   ref_m   in_m   0
Bcg_m    cg_m    0      v = v(in_m) + step_n
Ehold_m  hold_m  0      in_m   0     1
Vout_m   hold_m  out_m  0

* ----------------------------------------------------------------------------
* cascode_large
* ----------------------------------------------------------------------------

Xlarge   in_l    out_l  cg_l   0     0  cascode_large
Iref_l   vdd     ref_l  {iref_large}
Vref_l   ref_l   in_l   0
Bcg_l    cg_l    0      v = v(in_l) + step_n
Ehold_l  hold_l  0      in_l   0     1
Vout_l   hold_l  out_l  0

* ----------------------------------------------------------------------------
* cascode_pfet_medium
* ----------------------------------------------------------------------------
* The pfet mirror sources its currents from vdd, so the reference is drawn out
* of in, the output current is taken out of out and the cascode gate sits below in.

Xpfet    in_p    out_p  cg_p   vdd   vdd  cascode_pfet_medium
Vref_p   in_p    ref_p  0
Iref_p   ref_p   0      {iref_pfet}
Bcg_p    cg_p    0      v = v(in_p) - step_p
Ehold_p  hold_p  0      in_p   0     1
Vout_p   out_p   hold_p 0

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op
let error_small  = 100*(i(Vout_s)/i(Vref_s) - 1)
let error_medium = 100*(i(Vout_m)/i(Vref_m) - 1)
let error_large  = 100*(i(Vout_l)/i(Vref_l) - 1)
let error_pfet   = 100*(i(Vout_p)/i(Vref_p) - 1)
echo "ratio_error_pct = $&error_small"
echo "ratio_error_pct = $&error_medium"
echo "ratio_error_pct = $&error_large"
echo "ratio_error_pct = $&error_pfet"
.endc

.end
