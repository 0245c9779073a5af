* cascode : ratio error of the cascoded mirrors
* ----------------------------------------------------------------------------
* cascode.sp : output current against ratio times the reference, every cascode
* ----------------------------------------------------------------------------
* Each cell is placed three times with its nominal reference current, its
* output held by an ideal source: at the voltage of in, so that only the layout
* can make an error, then 0.4 V from the cell's own rail and at mid-supply,
* where a cascode that leaves saturation shows. Figures print cell by cell in
* the order small, medium, large, pfet medium, pfet std, each at in, rail and
* mid-supply.

.param iref_small  = 20u
.param iref_medium = 40u
.param iref_large  = 80u
.param iref_pfet   = 10u
.param iref_std    = 10u

* Current density of each kind of cell, in A for each um of width
.param jn          = {iref_small/16}
.param jp          = {iref_pfet/8}
.param js          = {iref_std/16}

* Bias devices run at these multiples of their cells' current density
.param density_n   = 16
.param density_p   = 3
.param density_s   = 16

* Output levels
.param rail_n      = 0.4
.param rail_p      = {vdd - 0.4}
.param mid         = {vdd/2}

* ----------------------------------------------------------------------------
* Supply and output levels
* ----------------------------------------------------------------------------

Vvdd     vdd      0  {vdd}
Vrail_n  low_n    0  {rail_n}
Vrail_p  low_p    0  {rail_p}
Vmid     mid      0  {mid}

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* A diode-connected device of the cells' own kind and length, 1 um wide, at a
* multiple of their current density. Its V_GS tracks the cascode's own V_GS
* over corners and temperature, so the lower devices' V_DS stays near the
* overdrive difference, as in a wide-swing cascode bias. Cells of one kind
* share a branch, because they share length and current density.

XBn      cg_n     cg_n   0      0    sky130_fd_pr__nfet_01v8     L=1 W=1 nf=1
Ibn      vdd      cg_n   {density_n*jn}
XBp      cg_p     cg_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
Ibp      cg_p     0      {density_p*jp}
XBs      cg_s     cg_s   vdd    vdd  sky130_fd_pr__pfet_01v8     L=1 W=1 nf=1
Ibs      cg_s     0      {density_s*js}

* ----------------------------------------------------------------------------
* cascode_small
* ----------------------------------------------------------------------------

Xsmall_in    in_si   out_si  cg_n    0       0       cascode_small
Iref_si      vdd     ref_si  {iref_small}
Vref_si      ref_si  in_si   0
Ehold_si     hold_si 0       in_si   0       1
Vout_si      hold_si out_si  0

Xsmall_rail  in_sr   out_sr  cg_n    0       0       cascode_small
Iref_sr      vdd     ref_sr  {iref_small}
Vref_sr      ref_sr  in_sr   0
Vout_sr      low_n   out_sr  0

Xsmall_mid   in_sm   out_sm  cg_n    0       0       cascode_small
Iref_sm      vdd     ref_sm  {iref_small}
Vref_sm      ref_sm  in_sm   0
Vout_sm      mid     out_sm  0

* ----------------------------------------------------------------------------
* cascode_medium
* ----------------------------------------------------------------------------

Xmedium_in   in_mi   out_mi  cg_n    0       0       cascode_medium
Iref_mi      vdd     ref_mi  {iref_medium}
Vref_mi      ref_mi  in_mi   0
Ehold_mi     hold_mi 0       in_mi   0       1
Vout_mi      hold_mi out_mi  0

Xmedium_rail in_mr   out_mr  cg_n    0       0       cascode_medium
Iref_mr      vdd     ref_mr  {iref_medium}
Vref_mr      ref_mr  in_mr   0
Vout_mr      low_n   out_mr  0

Xmedium_mid  in_mm   out_mm  cg_n    0       0       cascode_medium
Iref_mm      vdd     ref_mm  {iref_medium}
Vref_mm      ref_mm  in_mm   0
Vout_mm      mid     out_mm  0

* ----------------------------------------------------------------------------
* cascode_large
* ----------------------------------------------------------------------------

Xlarge_in    in_li   out_li  cg_n    0       0       cascode_large
Iref_li      vdd     ref_li  {iref_large}
Vref_li      ref_li  in_li   0
Ehold_li     hold_li 0       in_li   0       1
Vout_li      hold_li out_li  0

Xlarge_rail  in_lr   out_lr  cg_n    0       0       cascode_large
Iref_lr      vdd     ref_lr  {iref_large}
Vref_lr      ref_lr  in_lr   0
Vout_lr      low_n   out_lr  0

Xlarge_mid   in_lm   out_lm  cg_n    0       0       cascode_large
Iref_lm      vdd     ref_lm  {iref_large}
Vref_lm      ref_lm  in_lm   0
Vout_lm      mid     out_lm  0

* ----------------------------------------------------------------------------
* cascode_pfet_medium
* ----------------------------------------------------------------------------
* A pfet mirror sources its currents from vdd, so the reference is drawn out
* of in and the output current is taken out of out.

Xpfet_in     in_pi   out_pi  cg_p    vdd     vdd     cascode_pfet_medium
Vref_pi      in_pi   ref_pi  0
Iref_pi      ref_pi  0       {iref_pfet}
Ehold_pi     hold_pi 0       in_pi   0       1
Vout_pi      out_pi  hold_pi 0

Xpfet_rail   in_pr   out_pr  cg_p    vdd     vdd     cascode_pfet_medium
Vref_pr      in_pr   ref_pr  0
Iref_pr      ref_pr  0       {iref_pfet}
Vout_pr      out_pr  low_p   0

Xpfet_mid    in_pm   out_pm  cg_p    vdd     vdd     cascode_pfet_medium
Vref_pm      in_pm   ref_pm  0
Iref_pm      ref_pm  0       {iref_pfet}
Vout_pm      out_pm  mid     0

* ----------------------------------------------------------------------------
* cascode_pfet_std
* ----------------------------------------------------------------------------

Xstd_in      in_ti   out_ti  cg_s    vdd     vdd     cascode_pfet_std
Vref_ti      in_ti   ref_ti  0
Iref_ti      ref_ti  0       {iref_std}
Ehold_ti     hold_ti 0       in_ti   0       1
Vout_ti      out_ti  hold_ti 0

Xstd_rail    in_tr   out_tr  cg_s    vdd     vdd     cascode_pfet_std
Vref_tr      in_tr   ref_tr  0
Iref_tr      ref_tr  0       {iref_std}
Vout_tr      out_tr  low_p   0

Xstd_mid     in_tm   out_tm  cg_s    vdd     vdd     cascode_pfet_std
Vref_tm      in_tm   ref_tm  0
Iref_tm      ref_tm  0       {iref_std}
Vout_tm      out_tm  mid     0

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op

* An ideal reference source drives in far outside the rails when the solver
* lands on a false root, and the copy held at in then still reads no error.
foreach node in_si in_sr in_sm in_mi in_mr in_mm in_li in_lr in_lm in_pi in_pr in_pm in_ti in_tr in_tm
  if v($node) < 0 | v($node) > v(vdd)
    echo "Error: $node lies outside the rails, so the operating point is not valid"
  end
end

let error_si = 100*(i(Vout_si)/i(Vref_si) - 1)
let error_sr = 100*(i(Vout_sr)/i(Vref_sr) - 1)
let error_sm = 100*(i(Vout_sm)/i(Vref_sm) - 1)
let error_mi = 100*(i(Vout_mi)/i(Vref_mi) - 1)
let error_mr = 100*(i(Vout_mr)/i(Vref_mr) - 1)
let error_mm = 100*(i(Vout_mm)/i(Vref_mm) - 1)
let error_li = 100*(i(Vout_li)/i(Vref_li) - 1)
let error_lr = 100*(i(Vout_lr)/i(Vref_lr) - 1)
let error_lm = 100*(i(Vout_lm)/i(Vref_lm) - 1)
let error_pi = 100*(i(Vout_pi)/i(Vref_pi) - 1)
let error_pr = 100*(i(Vout_pr)/i(Vref_pr) - 1)
let error_pm = 100*(i(Vout_pm)/i(Vref_pm) - 1)
let error_ti = 100*(i(Vout_ti)/i(Vref_ti) - 1)
let error_tr = 100*(i(Vout_tr)/i(Vref_tr) - 1)
let error_tm = 100*(i(Vout_tm)/i(Vref_tm) - 1)
echo "ratio_error_pct = $&error_si"
echo "ratio_error_pct = $&error_sr"
echo "ratio_error_pct = $&error_sm"
echo "ratio_error_pct = $&error_mi"
echo "ratio_error_pct = $&error_mr"
echo "ratio_error_pct = $&error_mm"
echo "ratio_error_pct = $&error_li"
echo "ratio_error_pct = $&error_lr"
echo "ratio_error_pct = $&error_lm"
echo "ratio_error_pct = $&error_pi"
echo "ratio_error_pct = $&error_pr"
echo "ratio_error_pct = $&error_pm"
echo "ratio_error_pct = $&error_ti"
echo "ratio_error_pct = $&error_tr"
echo "ratio_error_pct = $&error_tm"
.endc

.end
