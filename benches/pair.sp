* pair : systematic input offset of the common-centroid pairs
* ----------------------------------------------------------------------------
* pair.sp : systematic input offset of every pair size
* ----------------------------------------------------------------------------
* Both drains of a pair sit at one voltage, and an ideal loop drives inp until
* the two drain currents are equal. Figures print in the order small, medium,
* large, pfet medium, short, pfet std.

.param vcm  = {vdd/2}
.param vcmq = 0.2
.param vdn  = 1.2
.param vdp  = 0.6
.param vdq  = 0.2
.param gain = 1e7

* ----------------------------------------------------------------------------
* Supply and common mode
* ----------------------------------------------------------------------------

Vvdd  vdd  0     {vdd}
Vcm   cm   0     {vcm}
Vcmq  cm_q 0     {vcmq}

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
* pair_short
* ----------------------------------------------------------------------------

Xshort   inp_t  cm     outp_t  outn_t  src_t  0  pair_short
Itail_t  src_t  0      20u
Vda_t    dda_t  0      {vdn}
Vsa_t    dda_t  outp_t 0
Vdb_t    ddb_t  0      {vdn}
Vsb_t    ddb_t  outn_t 0
Bloop_t  inp_t  0      v = v(cm) + gain*(i(Vsb_t) - i(Vsa_t))

* ----------------------------------------------------------------------------
* pair_pfet_std
* ----------------------------------------------------------------------------
* pfet_01v8 needs 1.0 to 1.3 V of source-gate voltage over the corners, so it
* would starve at vdd/2. Its gates sit at 0.2 V instead, which keeps its source
* at or under 1.5 V (ss, -40 C) and leaves about 0.3 V for a tail source. The
* drains sit at the gate voltage, so every device stays saturated by |V_th|.

Xstd     inp_q  cm_q   outp_q  outn_q  src_q  vdd  pair_pfet_std
Itail_q  vdd    src_q  40u
Vda_q    dda_q  0      {vdq}
Vsa_q    outp_q dda_q  0
Vdb_q    ddb_q  0      {vdq}
Vsb_q    outn_q ddb_q  0
Bloop_q  inp_q  0      v = v(cm_q) + gain*(i(Vsa_q) - i(Vsb_q))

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
let offset_short  = 1e6*(v(inp_t) - v(cm))
let offset_std    = 1e6*(v(inp_q) - v(cm_q))
echo "offset_uv = $&offset_small"
echo "offset_uv = $&offset_medium"
echo "offset_uv = $&offset_large"
echo "offset_uv = $&offset_pfet"
echo "offset_uv = $&offset_short"
echo "offset_uv = $&offset_std"
.endc

.end
