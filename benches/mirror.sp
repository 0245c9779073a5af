* mirror : ratio error of the interdigitated mirrors
* ----------------------------------------------------------------------------
* mirror.sp : output current against ratio times the reference, every mirror
* ----------------------------------------------------------------------------
* Each mirror takes its nominal reference current, and an ideal source holds
* its output at the reference's own drain voltage, so that only the layout can
* make an error. Figures print in the order small, medium, large, pfet medium.

.param iref_small  = 20u
.param iref_medium = 20u
.param iref_large  = 40u
.param iref_pfet   = 10u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vvdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* mirror_small, 1:1
* ----------------------------------------------------------------------------

Xsmall   in_s    out_s  0      0  mirror_small
Iref_s   vdd     ref_s  {iref_small}
Vref_s   ref_s   in_s   0
Ehold_s  hold_s  0      in_s   0  1
Vout_s   hold_s  out_s  0

* ----------------------------------------------------------------------------
* mirror_medium, 1:2
* ----------------------------------------------------------------------------

Xmedium  in_m    out_m  0      0  mirror_medium
Iref_m   vdd     ref_m  {iref_medium}
Vref_m   ref_m   in_m   0
Ehold_m  hold_m  0      in_m   0  1
Vout_m   hold_m  out_m  0

* ----------------------------------------------------------------------------
* mirror_large, 1:4
* ----------------------------------------------------------------------------

Xlarge   in_l    out_l  0      0  mirror_large
Iref_l   vdd     ref_l  {iref_large}
Vref_l   ref_l   in_l   0
Ehold_l  hold_l  0      in_l   0  1
Vout_l   hold_l  out_l  0

* ----------------------------------------------------------------------------
* mirror_pfet_medium, 1:2
* ----------------------------------------------------------------------------
* The pfet mirror sources its currents from vdd, so the reference is drawn out
* of in and the output current is taken out of out.

Xpfet    in_p    out_p  vdd    vdd  mirror_pfet_medium
Vref_p   in_p    ref_p  0
Iref_p   ref_p   0      {iref_pfet}
Ehold_p  hold_p  0      in_p   0    1
Vout_p   out_p   hold_p 0

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op
let error_small  = 100*(i(Vout_s)/(1*i(Vref_s)) - 1)
let error_medium = 100*(i(Vout_m)/(2*i(Vref_m)) - 1)
let error_large  = 100*(i(Vout_l)/(4*i(Vref_l)) - 1)
let error_pfet   = 100*(i(Vout_p)/(2*i(Vref_p)) - 1)
echo "ratio_error_pct = $&error_small"
echo "ratio_error_pct = $&error_medium"
echo "ratio_error_pct = $&error_large"
echo "ratio_error_pct = $&error_pfet"
.endc

.end
