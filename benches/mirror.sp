* mirror : ratio error of the interdigitated mirrors
* ----------------------------------------------------------------------------
* mirror.sp : output current against ratio times the reference, every mirror
* ----------------------------------------------------------------------------
* Each mirror takes its nominal reference current, and an ideal source holds
* its output at the reference's own drain voltage, so that only the layout can
* make an error. Figures print in the order small, medium, large, pfet medium.
* A second copy of each mirror holds its output 0.4 V from the mirror's own
* rail and a third at mid-supply. Their errors print under a figure of their
* own, cell by cell, rail before mid-supply, because there the output
* conductance makes them and no row judges it.

.param iref_small  = 20u
.param iref_medium = 20u
.param iref_large  = 40u
.param iref_pfet   = 10u

* Output levels
.param rail_n      = 0.4
.param rail_p      = {vdd - 0.4}
.param mid         = {vdd/2}

* ----------------------------------------------------------------------------
* Supply and output levels
* ----------------------------------------------------------------------------

Vvdd     vdd    0  {vdd}
Vrail_n  low_n  0  {rail_n}
Vrail_p  low_p  0  {rail_p}
Vmid     mid    0  {mid}

* ----------------------------------------------------------------------------
* mirror_small, 1:1
* ----------------------------------------------------------------------------

Xsmall       in_s    out_s   0       0       mirror_small
Iref_s       vdd     ref_s   {iref_small}
Vref_s       ref_s   in_s    0
Ehold_s      hold_s  0       in_s    0       1
Vout_s       hold_s  out_s   0

Xsmall_rail  in_sr   out_sr  0       0       mirror_small
Iref_sr      vdd     ref_sr  {iref_small}
Vref_sr      ref_sr  in_sr   0
Vout_sr      low_n   out_sr  0

Xsmall_mid   in_sh   out_sh  0       0       mirror_small
Iref_sh      vdd     ref_sh  {iref_small}
Vref_sh      ref_sh  in_sh   0
Vout_sh      mid     out_sh  0

* ----------------------------------------------------------------------------
* mirror_medium, 1:2
* ----------------------------------------------------------------------------

Xmedium      in_m    out_m   0       0       mirror_medium
Iref_m       vdd     ref_m   {iref_medium}
Vref_m       ref_m   in_m    0
Ehold_m      hold_m  0       in_m    0       1
Vout_m       hold_m  out_m   0

Xmedium_rail in_mr   out_mr  0       0       mirror_medium
Iref_mr      vdd     ref_mr  {iref_medium}
Vref_mr      ref_mr  in_mr   0
Vout_mr      low_n   out_mr  0

Xmedium_mid  in_mh   out_mh  0       0       mirror_medium
Iref_mh      vdd     ref_mh  {iref_medium}
Vref_mh      ref_mh  in_mh   0
Vout_mh      mid     out_mh  0

* ----------------------------------------------------------------------------
* mirror_large, 1:4
* ----------------------------------------------------------------------------

Xlarge       in_l    out_l   0       0       mirror_large
Iref_l       vdd     ref_l   {iref_large}
Vref_l       ref_l   in_l    0
Ehold_l      hold_l  0       in_l    0       1
Vout_l       hold_l  out_l   0

Xlarge_rail  in_lr   out_lr  0       0       mirror_large
Iref_lr      vdd     ref_lr  {iref_large}
Vref_lr      ref_lr  in_lr   0
Vout_lr      low_n   out_lr  0

Xlarge_mid   in_lh   out_lh  0       0       mirror_large
Iref_lh      vdd     ref_lh  {iref_large}
Vref_lh      ref_lh  in_lh   0
Vout_lh      mid     out_lh  0

* ----------------------------------------------------------------------------
* mirror_pfet_medium, 1:2
* ----------------------------------------------------------------------------
* The pfet mirror sources its currents from vdd, so the reference is drawn out
* of in and the output current is taken out of out.

Xpfet        in_p    out_p   vdd     vdd     mirror_pfet_medium
Vref_p       in_p    ref_p   0
Iref_p       ref_p   0       {iref_pfet}
Ehold_p      hold_p  0       in_p    0       1
Vout_p       out_p   hold_p  0

Xpfet_rail   in_pr   out_pr  vdd     vdd     mirror_pfet_medium
Vref_pr      in_pr   ref_pr  0
Iref_pr      ref_pr  0       {iref_pfet}
Vout_pr      out_pr  low_p   0

Xpfet_mid    in_ph   out_ph  vdd     vdd     mirror_pfet_medium
Vref_ph      in_ph   ref_ph  0
Iref_ph      ref_ph  0       {iref_pfet}
Vout_ph      out_ph  mid     0

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op

* An ideal reference source drives in far outside the rails when the solver
* lands on a false root, and the copy held at in then still reads no error.
foreach node in_s in_sr in_sh in_m in_mr in_mh in_l in_lr in_lh in_p in_pr in_ph
  if v($node) < 0 | v($node) > v(vdd)
    echo "Error: $node lies outside the rails, so the operating point is not valid"
  end
end

let error_small  = 100*(i(Vout_s)/(1*i(Vref_s)) - 1)
let error_medium = 100*(i(Vout_m)/(2*i(Vref_m)) - 1)
let error_large  = 100*(i(Vout_l)/(4*i(Vref_l)) - 1)
let error_pfet   = 100*(i(Vout_p)/(2*i(Vref_p)) - 1)
echo "ratio_error_pct = $&error_small"
echo "ratio_error_pct = $&error_medium"
echo "ratio_error_pct = $&error_large"
echo "ratio_error_pct = $&error_pfet"
let moved_sr = 100*(i(Vout_sr)/(1*i(Vref_sr)) - 1)
let moved_sh = 100*(i(Vout_sh)/(1*i(Vref_sh)) - 1)
let moved_mr = 100*(i(Vout_mr)/(2*i(Vref_mr)) - 1)
let moved_mh = 100*(i(Vout_mh)/(2*i(Vref_mh)) - 1)
let moved_lr = 100*(i(Vout_lr)/(4*i(Vref_lr)) - 1)
let moved_lh = 100*(i(Vout_lh)/(4*i(Vref_lh)) - 1)
let moved_pr = 100*(i(Vout_pr)/(2*i(Vref_pr)) - 1)
let moved_ph = 100*(i(Vout_ph)/(2*i(Vref_ph)) - 1)
echo "ratio_error_moved_pct = $&moved_sr"
echo "ratio_error_moved_pct = $&moved_sh"
echo "ratio_error_moved_pct = $&moved_mr"
echo "ratio_error_moved_pct = $&moved_mh"
echo "ratio_error_moved_pct = $&moved_lr"
echo "ratio_error_moved_pct = $&moved_lh"
echo "ratio_error_moved_pct = $&moved_pr"
echo "ratio_error_moved_pct = $&moved_ph"
.endc

.end
