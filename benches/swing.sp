* swing : differential output swing of the OTA at 1 dB gain loss
* ----------------------------------------------------------------------------
* swing.sp : output range of gribo_ota within 1 dB of its gain
* ----------------------------------------------------------------------------
* An ideal servo sets the differential input at DC until v(outp, outn) equals
* a target, while the OTA's own common-mode feedback holds the output common
* mode. At each target the incremental gain is read at the pins by one AC
* point, from zero outward each way in 10 mV steps.

* Servo. It misses its target by vid/servo, under 0.1 uV while vid is under
* 10 uV, and the edges are placed on the measured v(outp, outn) all the same.
* Its feedback is negative only while outp rises with inp.
.param servo  = 100
.param lopen  = 1e9
.param cshort = 1e9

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
* Servo and drive
* ----------------------------------------------------------------------------
* The loop reaches the input through lopen and the AC drive through cshort.
* At 1 mHz, the lowest frequency read, lopen is 6.3 Mohm and cshort 0.16 uohm,
* so the servo is attenuated by 4e13 against a loop gain of at most 1e8 (servo
* times a 120 dB OTA), and the loop is open at both frequencies read.

Vset     vset   0      dc 0
Bservo   lservo 0      v = servo*(v(vset) - v(outp, outn))
Lservo   lservo vid    {lopen}
Cservo   vid    drive  {cshort}
Vdrive   drive  0      dc 0 ac 1

Einp     inp    vcm    vid  0  0.5
Einn     inn    vcm    vid  0  -0.5

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------
* The OTA's dominant pole can lie near 100 Hz, so the gain is read at 10 mHz.
* The centre is read again at 1 mHz, and a change of more than 0.01 dB voids
* the run, because then the pole is too close for the reading to be the DC
* gain. A way that reaches vdd without losing 1 dB voids the run as well, and
* so does a point that the servo reaches only with an input beyond the rails,
* where an OTA with little gain would read a swing it can't deliver.
* Stored values sit in the constant plot, which the analysis plots can see.

.control
set num_threads = 1

* Sweep settings
let read_hz     = 0.01
let check_hz    = 0.001
let check_db    = 0.01
let step        = 0.01
let loss_db     = 1

* Sweep state
let rail        = 0
let centre_vod  = 0
let centre_gain = 0
let centre_db   = 0
let check_gain  = 0
let inside_vod  = 0
let inside_db   = 0
let point_vod   = 0
let point_gain  = 0
let point_db    = 0
let target      = 0
let count       = 0
let crossed     = 0
let edges       = vector(2)
let edge_index  = 0

* Centre
alter vset dc = 0
op
if (v(inp) < v(vss)) or (v(inp) > v(vdd)) or (v(inn) < v(vss)) or (v(inn) > v(vdd))
  echo "Error: swing drives an input beyond the rails at zero differential output"
  quit 1
end
let rail = v(vdd) - v(vss)
let centre_vod = v(outp) - v(outn)
destroy all

ac lin 1 $&read_hz $&read_hz
let centre_gain = mag(v(outp, outn)/v(inp, inn))
destroy all
if not ((centre_gain > 0) and (centre_gain < 1e30))
  echo "Error: swing can't read the gain at zero differential output"
  quit 1
end
let centre_db = db(centre_gain)

ac lin 1 $&check_hz $&check_hz
let check_gain = mag(v(outp, outn)/v(inp, inn))
destroy all
if not ((check_gain > 0) and (check_gain < 1e30))
  echo "Error: swing can't read the gain at zero differential output at $&check_hz Hz"
  quit 1
end
if not (abs(db(check_gain) - centre_db) <= check_db)
  echo "Error: swing gain at zero output moves by more than $&check_db dB from $&read_hz Hz to $&check_hz Hz"
  quit 1
end

* Outward sweep, high side first
foreach way 1 -1
  let inside_vod = centre_vod
  let inside_db  = centre_db
  let count      = 1
  let crossed    = 0

  while crossed = 0
    let target = $way*count*step
    if abs(target) > rail + step/2
      let target = target - $way*step
      echo "Error: swing finds no 1 dB gain loss between 0 and $&target V"
      quit 1
    end

    alter vset dc = $&target
    op
    if (v(inp) < v(vss)) or (v(inp) > v(vdd)) or (v(inn) < v(vss)) or (v(inn) > v(vdd))
      echo "Error: swing drives an input beyond the rails at a target of $&target V"
      quit 1
    end
    let point_vod = v(outp) - v(outn)
    destroy all
    ac lin 1 $&read_hz $&read_hz
    let point_gain = mag(v(outp, outn)/v(inp, inn))
    destroy all
    if not ((point_gain >= 0) and (point_gain < 1e30))
      echo "Error: swing can't read the gain at a target of $&target V"
      quit 1
    end

    * A point without any gain, as behind a hard clip, has no dB to
    * interpolate, so the edge is put on the last point within 1 dB.
    if point_gain = 0
      let edges[edge_index] = inside_vod
      let crossed = 1
    else
      let point_db = db(point_gain)
      if point_db < centre_db - loss_db
        let edges[edge_index] = inside_vod + (point_vod - inside_vod)*(inside_db - centre_db + loss_db)/(inside_db - point_db)
        let crossed = 1
      else
        let inside_vod = point_vod
        let inside_db  = point_db
        let count      = count + 1
      end
    end
  end
  let edge_index = edge_index + 1
end

let vod_high = edges[0]
let vod_low  = edges[1]
let vod_pp   = vod_high - vod_low
echo "vod_pp_v = $&vod_pp"
echo "vod_high_v = $&vod_high"
echo "vod_low_v = $&vod_low"
echo "gain0_db = $&centre_db"
.endc

.end
