* tub : body to gate transconductance of the isolated-well cells
* ----------------------------------------------------------------------------
* tub.sp : gmb/gm of every isolated-well cell at forced current
* ----------------------------------------------------------------------------
* Each cell is placed twice, once driven at the gate and once at the body,
* with its drain held by an ammeter. An ideal loop moves the gate until the
* drain current equals iset. It reaches the gate through lopen and the AC drive
* through cshort, so the loop is open at 1 kHz and every corner sits at the
* same current. Figures print in the order n small, medium, large, p small,
* medium, large.

* The boost device carries the whole branch of its auxiliary amplifier, and
* four amplifiers share 24 uA, so every size runs at that 6 uA share.
.param iset   = 6u

* Lifted source and forward body bias
.param lift   = 0.15
.param vbs    = 0.1
.param vsn    = {lift}
.param vbn    = {lift + vbs}
.param vsp    = {vdd - lift}
.param vbp    = {vdd - lift - vbs}
.param vdrain = {vdd/2}

* Forcing loop. The drain current misses iset by (gate - vgn)/gain, under
* 50 nA (1 % of iset) for a gate 0.5 V from its start. At a gain of 1e9 the
* operating point of the extracted cells did not converge at tt 125 C.
.param vgn    = {lift + 0.5}
.param vgp    = {vdd - lift - 0.5}
.param gain   = 1e7
.param lopen  = 1e9
.param cshort = 1e9

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The drain sits at vdd/2, 0.75 V from the source of either kind. At iset the
* overdrive stays near or below threshold, so V_DS leaves about 0.5 V above
* V_DSAT even at ss -40 C and ff 125 C, where V_GS is largest and smallest.

Vvdd     vdd      0  {vdd}
Vdrain   drain    0  {vdrain}
Vsn      src_n    0  {vsn}
Vbn      body_n   0  {vbn}
Vbn_ac   drive_n  0  dc {vbn} ac 1
Vsp      src_p    0  {vsp}
Vbp      body_p   0  {vbp}
Vbp_ac   drive_p  0  dc {vbp} ac 1
Vgate_ac gate_ac  0  dc 0 ac 1

* ----------------------------------------------------------------------------
* tub_n_small
* ----------------------------------------------------------------------------

Xg_ns    dg_ns    gg_ns    src_n  body_n   vdd  0  tub_n_small
Vmg_ns   drain    dg_ns    0
Bg_ns    lg_ns    0        v = {vgn} + gain*({iset} - i(Vmg_ns))
Lg_ns    lg_ns    gg_ns    {lopen}
Cg_ns    gg_ns    gate_ac  {cshort}

Xb_ns    db_ns    gb_ns    src_n  drive_n  vdd  0  tub_n_small
Vmb_ns   drain    db_ns    0
Bb_ns    lb_ns    0        v = {vgn} + gain*({iset} - i(Vmb_ns))
Lb_ns    lb_ns    gb_ns    {lopen}
Cb_ns    gb_ns    0        {cshort}

* ----------------------------------------------------------------------------
* tub_n_medium
* ----------------------------------------------------------------------------

Xg_nm    dg_nm    gg_nm    src_n  body_n   vdd  0  tub_n_medium
Vmg_nm   drain    dg_nm    0
Bg_nm    lg_nm    0        v = {vgn} + gain*({iset} - i(Vmg_nm))
Lg_nm    lg_nm    gg_nm    {lopen}
Cg_nm    gg_nm    gate_ac  {cshort}

Xb_nm    db_nm    gb_nm    src_n  drive_n  vdd  0  tub_n_medium
Vmb_nm   drain    db_nm    0
Bb_nm    lb_nm    0        v = {vgn} + gain*({iset} - i(Vmb_nm))
Lb_nm    lb_nm    gb_nm    {lopen}
Cb_nm    gb_nm    0        {cshort}

* ----------------------------------------------------------------------------
* tub_n_large
* ----------------------------------------------------------------------------

Xg_nl    dg_nl    gg_nl    src_n  body_n   vdd  0  tub_n_large
Vmg_nl   drain    dg_nl    0
Bg_nl    lg_nl    0        v = {vgn} + gain*({iset} - i(Vmg_nl))
Lg_nl    lg_nl    gg_nl    {lopen}
Cg_nl    gg_nl    gate_ac  {cshort}

Xb_nl    db_nl    gb_nl    src_n  drive_n  vdd  0  tub_n_large
Vmb_nl   drain    db_nl    0
Bb_nl    lb_nl    0        v = {vgn} + gain*({iset} - i(Vmb_nl))
Lb_nl    lb_nl    gb_nl    {lopen}
Cb_nl    gb_nl    0        {cshort}

* ----------------------------------------------------------------------------
* tub_p_small
* ----------------------------------------------------------------------------
* A p-channel drain sources current into the ammeter, and a lower gate passes
* more of it, so these loops take their error the other way round.

Xg_ps    dg_ps    gg_ps    src_p  body_p   0  tub_p_small
Vmg_ps   dg_ps    drain    0
Bg_ps    lg_ps    0        v = {vgp} - gain*({iset} - i(Vmg_ps))
Lg_ps    lg_ps    gg_ps    {lopen}
Cg_ps    gg_ps    gate_ac  {cshort}

Xb_ps    db_ps    gb_ps    src_p  drive_p  0  tub_p_small
Vmb_ps   db_ps    drain    0
Bb_ps    lb_ps    0        v = {vgp} - gain*({iset} - i(Vmb_ps))
Lb_ps    lb_ps    gb_ps    {lopen}
Cb_ps    gb_ps    0        {cshort}

* ----------------------------------------------------------------------------
* tub_p_medium
* ----------------------------------------------------------------------------

Xg_pm    dg_pm    gg_pm    src_p  body_p   0  tub_p_medium
Vmg_pm   dg_pm    drain    0
Bg_pm    lg_pm    0        v = {vgp} - gain*({iset} - i(Vmg_pm))
Lg_pm    lg_pm    gg_pm    {lopen}
Cg_pm    gg_pm    gate_ac  {cshort}

Xb_pm    db_pm    gb_pm    src_p  drive_p  0  tub_p_medium
Vmb_pm   db_pm    drain    0
Bb_pm    lb_pm    0        v = {vgp} - gain*({iset} - i(Vmb_pm))
Lb_pm    lb_pm    gb_pm    {lopen}
Cb_pm    gb_pm    0        {cshort}

* ----------------------------------------------------------------------------
* tub_p_large
* ----------------------------------------------------------------------------

Xg_pl    dg_pl    gg_pl    src_p  body_p   0  tub_p_large
Vmg_pl   dg_pl    drain    0
Bg_pl    lg_pl    0        v = {vgp} - gain*({iset} - i(Vmg_pl))
Lg_pl    lg_pl    gg_pl    {lopen}
Cg_pl    gg_pl    gate_ac  {cshort}

Xb_pl    db_pl    gb_pl    src_p  drive_p  0  tub_p_large
Vmb_pl   db_pl    drain    0
Bb_pl    lb_pl    0        v = {vgp} - gain*({iset} - i(Vmb_pl))
Lb_pl    lb_pl    gb_pl    {lopen}
Cb_pl    gb_pl    0        {cshort}

* ----------------------------------------------------------------------------
* Small-signal run and figures
* ----------------------------------------------------------------------------
* The ratio keeps its sign, so a body that works against the gate reads
* negative and fails the row.

.control
set num_threads = 1
ac lin 1 1k 1k
let ratio_ns = real(i(vmb_ns))/real(i(vmg_ns))
let ratio_nm = real(i(vmb_nm))/real(i(vmg_nm))
let ratio_nl = real(i(vmb_nl))/real(i(vmg_nl))
let ratio_ps = real(i(vmb_ps))/real(i(vmg_ps))
let ratio_pm = real(i(vmb_pm))/real(i(vmg_pm))
let ratio_pl = real(i(vmb_pl))/real(i(vmg_pl))
echo "gmb_ratio = $&ratio_ns"
echo "gmb_ratio = $&ratio_nm"
echo "gmb_ratio = $&ratio_nl"
echo "gmb_ratio = $&ratio_ps"
echo "gmb_ratio = $&ratio_pm"
echo "gmb_ratio = $&ratio_pl"
.endc

.end
