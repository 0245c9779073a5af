* pair : systematic input offset of the common-centroid pairs
* ----------------------------------------------------------------------------
* pair.sp : systematic input offset of every pair size
* ----------------------------------------------------------------------------
* Both drains of a pair sit at one voltage, and an ideal loop drives inp until
* the two drain currents are equal. Figures print in the order small, medium,
* large, pfet medium.

.param vcm  = {vdd/2}
.param vdn  = 1.2
.param vdp  = 0.6
.param gain = 1e7

* ----------------------------------------------------------------------------
* Supply and common mode
* ----------------------------------------------------------------------------

Vvdd  vdd  0  {vdd}
Vcm   cm   0  {vcm}

* ----------------------------------------------------------------------------
* pair_small
* ----------------------------------------------------------------------------

Xsmall   inp_s  cm     outp_s  outn_s  src_s  0  pair_small
Itail_s  src_s  0      20u
Vda_s    dda_s  0      {vdn}
Vsa_s    dda_s  outp_s 0
Vdb_s    ddb_s  0      {vdn}
Vsb_s    ddb_s  outn_s 0
Bloop_s  inp_s  0      v = v(cm) + gain*(i(Vsb_s) - i(Vsa_s))

* ----------------------------------------------------------------------------
* pair_medium
* ----------------------------------------------------------------------------

Xmedium  inp_m  cm     outp_m  outn_m  src_m  0  pair_medium
Itail_m  src_m  0      40u
Vda_m    dda_m  0      {vdn}
Vsa_m    dda_m  outp_m 0
Vdb_m    ddb_m  0      {vdn}
Vsb_m    ddb_m  outn_m 0
Bloop_m  inp_m  0      v = v(cm) + gain*(i(Vsb_m) - i(Vsa_m))

* ----------------------------------------------------------------------------
* pair_large
* ----------------------------------------------------------------------------

Xlarge   inp_l  cm     outp_l  outn_l  src_l  0  pair_large
Itail_l  src_l  0      40u
Vda_l    dda_l  0      {vdn}
Vsa_l    dda_l  outp_l 0
Vdb_l    ddb_l  0      {vdn}
Vsb_l    ddb_l  outn_l 0
Bloop_l  inp_l  0      v = v(cm) + gain*(i(Vsb_l) - i(Vsa_l))

* ----------------------------------------------------------------------------
* pair_pfet_medium
* ----------------------------------------------------------------------------
* A higher gate passes less current in a pfet, so this loop's error is taken
* the other way round to keep the feedback negative.

Xpfet    inp_p  cm     outp_p  outn_p  src_p  vdd  pair_pfet_medium
Itail_p  vdd    src_p  40u
Vda_p    dda_p  0      {vdp}
Vsa_p    outp_p dda_p  0
Vdb_p    ddb_p  0      {vdp}
Vsb_p    outn_p ddb_p  0
Bloop_p  inp_p  0      v = v(cm) + gain*(i(Vsa_p) - i(Vsb_p))

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op
let offset_small  = 1e6*(v(inp_s) - v(cm))
let offset_medium = 1e6*(v(inp_m) - v(cm))
let offset_large  = 1e6*(v(inp_l) - v(cm))
let offset_pfet   = 1e6*(v(inp_p) - v(cm))
echo "offset_uv = $&offset_small"
echo "offset_uv = $&offset_medium"
echo "offset_uv = $&offset_large"
echo "offset_uv = $&offset_pfet"
.endc

.end
