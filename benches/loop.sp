* loop : differential loop gain of gribo_ota in unity-gain feedback, by probe
* ----------------------------------------------------------------------------
* loop.sp : phase margin of the differential loop at every unity crossing
* ----------------------------------------------------------------------------
* Tian's double injection splits both feedback wires at once. The two probes
* are driven in antiphase, once by voltage and once by current, and the loop
* gain comes from the half-differential voltages and currents at the inputs.
* A loop whose gain rises through 0 dB again after its first crossing is
* judged at that crossing as well.

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------

Vvdd     vdd    0      {vdd}
Vvss     vss    0      0
Vvcm     vcm    0      {vdd/2}
Iibias   vdd    ibias  10u
Cloadp   outp   0      {cload}
Cloadn   outn   0      {cload}

xdut     vdd    vss    inp  inn  outp  outn  ibias  vcm  gribo_ota

* ----------------------------------------------------------------------------
* Feedback wires and probes
* ----------------------------------------------------------------------------
* Each wire runs from an output to the opposite input through a probe source,
* and each injection current enters at that input.

Vprobep  inn    outp   dc 0 ac 0
Vproben  inp    outn   dc 0 ac 0
Iprobep  0      inn    dc 0 ac 0
Iproben  0      inp    dc 0 ac 0

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------
* The phase is unwrapped from the lowest frequency, where the loop must be
* negative (within 90 degrees of zero), so a crossing reached after more than
* 180 degrees of lag reads a negative margin. The sweep must start above and
* end below 0 dB, so that no crossing lies outside it.
* Stored values sit in the constant plot, which the analysis plots can see.

.control
set num_threads = 1

* Sweep settings
let start_hz = 1
let stop_hz  = 10e9
let per_dec  = 100

* Probe readings, kept across both sweeps
let volt_v  = 0
let volt_i  = 0
let curr_v  = 0
let curr_i  = 0
let probe_d = 1

* Voltage injection
alter vprobep acmag = 1
alter vproben acmag = -1
ac dec $&per_dec $&start_hz $&stop_hz
let volt_v = (v(inn) - v(inp))/2
let volt_i = (i(vprobep) - i(vproben))/2

* Current injection
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec $&per_dec $&start_hz $&stop_hz
let curr_v = (v(inn) - v(inp))/2
let curr_i = (i(vprobep) - i(vproben))/2

* Loop gain and its phase, unwrapped from the lowest frequency. The gain is
* -D/(D - 1) of Tian's D, which is refused where it reaches 1, and a failed
* step leaves the figures that it feeds at values that fail the check below.
let low_db    = 1e31
let high_db   = 1e31
let low_deg   = 0
let points    = 0
let probe_d   = 2*(volt_i*curr_v - volt_v*curr_i) + volt_v + curr_i
if vecmin(abs(probe_d - 1)) > 0
  let loop_gain = -probe_d/(probe_d - 1)
  let loop_db   = db(loop_gain)
  let loop_deg  = cph(loop_gain)*180/pi
  let points    = length(loop_db)
  let hz        = real(frequency)
  let loop_deg  = loop_deg - 360*floor((loop_deg[0] + 180)/360)
  let low_db    = loop_db[0]
  let low_deg   = loop_deg[0]
  let high_db   = loop_db[points - 1]
end
if not ((points > 1) and (low_db > -1e30) and (low_db < 1e30) and (high_db > -1e30) and (high_db < 1e30))
  echo "Error: loop can't read the loop gain"
  quit 1
end
if low_db <= 0
  echo "Error: loop gain is $&low_db dB at $&start_hz Hz, so the loop has no unity crossing"
  quit 1
end
if abs(low_deg) >= 90
  echo "Error: loop phase is $&low_deg degrees at $&start_hz Hz, so the feedback is not negative"
  quit 1
end
if high_db >= 0
  echo "Error: loop gain is still $&high_db dB at $&stop_hz Hz, the end of the sweep"
  quit 1
end

* Every crossing, interpolated in dB against the logarithm of frequency
let crossings = 0
let least_deg = 0
let first_mhz = 0
let fraction  = 0
let cross_hz  = 0
let cross_deg = 0
let margin    = 0
let k = 1
while k < points
  if ((loop_db[k-1] >= 0) and (loop_db[k] < 0)) or ((loop_db[k-1] < 0) and (loop_db[k] >= 0))
    let fraction  = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
    let cross_hz  = hz[k-1]*(hz[k]/hz[k-1])^fraction
    let cross_deg = loop_deg[k-1] + fraction*(loop_deg[k] - loop_deg[k-1])
    let margin    = 180 + cross_deg
    echo "loop: crossing at $&cross_hz Hz with $&margin degrees of margin"
    if crossings = 0
      let least_deg = margin
      let first_mhz = cross_hz/1e6
    end
    if margin < least_deg
      let least_deg = margin
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end

echo "pm_deg = $&least_deg"
echo "ugf_mhz = $&first_mhz"
echo "crossings = $&crossings"
.endc

.end
