* startup : gribo_ota after a kick, a supply ramp and a reference interruption
* ----------------------------------------------------------------------------
* startup.sp : stillness and end state of three unity-gain buffers
* ----------------------------------------------------------------------------
* Three copies of the buffer run in one transient. The kicked copy starts at
* its operating point and takes 2 fC into X, Y and outp at 100 ns. The ramped
* copy starts at 0 V, with its supply, analog ground and reference current
* rising together in 1 us. The interrupted copy loses its reference current
* from 100 ns to 1.1 us. Each copy is judged at the end of the run against
* the kicked copy's operating point, which is the deck's own.

* ----------------------------------------------------------------------------
* Kicked copy
* ----------------------------------------------------------------------------

Vvss      vss       0        0

Vvdd_k    vdd_k     0        {vdd}
Vvcm_k    vcm_k     0        {vdd/2}
Iibias_k  vdd_k     ibias_k  10u
Cloadp_k  outp_k    0        {cload}
Cloadn_k  outn_k    0        {cload}
Vwirep_k  outp_k    inn_k    0
Vwiren_k  outn_k    inp_k    0
xkick     vdd_k     vss      inp_k  inn_k  outp_k  outn_k  ibias_k  vcm_k  gribo_ota

Ikickx_k  0         xkick.xp  pulse(0 2u 100n 0.5n 0.5n 0.5n 1)
Ikicky_k  0         xkick.yp  pulse(0 2u 100n 0.5n 0.5n 0.5n 1)
Ikicko_k  0         outp_k    pulse(0 2u 100n 0.5n 0.5n 0.5n 1)

* ----------------------------------------------------------------------------
* Ramped copy
* ----------------------------------------------------------------------------

Vvdd_r    vdd_r     0        pwl(0 0 1u {vdd})
Bvcm_r    vcm_r     0        v = v(vdd_r)/2
Bibias_r  vdd_r     ibias_r  i = 10u*v(vdd_r)/{vdd}
Cloadp_r  outp_r    0        {cload}
Cloadn_r  outn_r    0        {cload}
Vwirep_r  outp_r    inn_r    0
Vwiren_r  outn_r    inp_r    0
xramp     vdd_r     vss      inp_r  inn_r  outp_r  outn_r  ibias_r  vcm_r  gribo_ota

* ----------------------------------------------------------------------------
* Interrupted copy
* ----------------------------------------------------------------------------

Vvdd_d    vdd_d     0        {vdd}
Vvcm_d    vcm_d     0        {vdd/2}
Iibias_d  vdd_d     ibias_d  pwl(0 10u 100n 10u 110n 0 1.1u 0 1.11u 10u)
Cloadp_d  outp_d    0        {cload}
Cloadn_d  outn_d    0        {cload}
Vwirep_d  outp_d    inn_d    0
Vwiren_d  outn_d    inp_d    0
xdown     vdd_d     vss      inp_d  inn_d  outp_d  outn_d  ibias_d  vcm_d  gribo_ota

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* Stillness is the largest peak-to-peak value over the last 500 ns of the
* differential output, of X on both sides and of the replica's X. The end
* error is the largest distance at the end of the run of the outputs and of
* every bias node from the kicked copy's operating point, its first point.
* The step is held to 1 ns or less so that an oscillation near 100 MHz is resolved.
* Stored values sit in the constant plot, which the analysis plots can see.

.control
set num_threads = 1

* Run settings
let stop_s   = 4u
let window_s = 500n
let from_s   = stop_s - window_s

* Nets of the cell read for stillness and for the end error
set still_nets = ( xp xn xr )
set error_nets = ( nbias pbias pbiasl tn tp xp xn yp yn cmfb cmd ca cb )
set error_nets = ( $error_nets gnp gnn gpp gpn gnr gpr bn12 bp13 )
set error_nets = ( $error_nets an1_p an2_p ap1_p ap2_p an1_n an2_n ap1_n ap2_n an1_r an2_r ap1_r ap2_r )
set error_nets = ( $error_nets xr yr lna lnt vnrepl lpa lpt vprepl )
set error_nets = ( $error_nets lga lift_n lgr ref_n lgpa lift_p lgpr ref_p )

* Figures of the kicked, ramped and interrupted copies
let kick_still = 0
let ramp_still = 0
let down_still = 0
let kick_error = 0
let ramp_error = 0
let down_error = 0
let reference  = 0
let distance   = 0

tran 0.5n $&stop_s 0 1n
let last   = length(time) - 1
let inside = time ge from_s

* Stillness of the differential outputs
let wave = v(outp_k) - v(outn_k)
let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
let kick_still = 1e3*span_v
let wave = v(outp_r) - v(outn_r)
let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
let ramp_still = 1e3*span_v
let wave = v(outp_d) - v(outn_d)
let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
let down_still = 1e3*span_v

* Stillness of the cell's nets
foreach net $still_nets
  let wave = v(xkick.$net)
  let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
  if 1e3*span_v > kick_still
    let kick_still = 1e3*span_v
  end
  let wave = v(xramp.$net)
  let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
  if 1e3*span_v > ramp_still
    let ramp_still = 1e3*span_v
  end
  let wave = v(xdown.$net)
  let span_v = vecmax(wave + (inside - 1)*1e30) - vecmin(wave - (inside - 1)*1e30)
  if 1e3*span_v > down_still
    let down_still = 1e3*span_v
  end
end

* End error of the outputs
let reference = v(outp_k)[0]
let kick_error = 1e3*abs(v(outp_k)[last] - reference)
let ramp_error = 1e3*abs(v(outp_r)[last] - reference)
let down_error = 1e3*abs(v(outp_d)[last] - reference)
let reference = v(outn_k)[0]
let distance = 1e3*abs(v(outn_k)[last] - reference)
if distance > kick_error
  let kick_error = distance
end
let distance = 1e3*abs(v(outn_r)[last] - reference)
if distance > ramp_error
  let ramp_error = distance
end
let distance = 1e3*abs(v(outn_d)[last] - reference)
if distance > down_error
  let down_error = distance
end

* End error of the cell's nets
foreach net $error_nets
  let reference = v(xkick.$net)[0]
  let distance = 1e3*abs(v(xkick.$net)[last] - reference)
  if distance > kick_error
    let kick_error = distance
  end
  let distance = 1e3*abs(v(xramp.$net)[last] - reference)
  if distance > ramp_error
    let ramp_error = distance
  end
  let distance = 1e3*abs(v(xdown.$net)[last] - reference)
  if distance > down_error
    let down_error = distance
  end
end

echo "kick_still_mv = $&kick_still"
echo "ramp_still_mv = $&ramp_still"
echo "down_still_mv = $&down_still"
echo "kick_mv = $&kick_error"
echo "err_mv = $&ramp_error"
echo "down_mv = $&down_error"
.endc

.end
