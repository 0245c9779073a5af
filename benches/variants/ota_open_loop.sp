* open_loop : differential gain of gribo_ota with its outputs loaded as in feedback
* ----------------------------------------------------------------------------
* ota_open_loop.sp : open-loop margin, the loop bench's second route
* ----------------------------------------------------------------------------
* The outputs carry the 1 pF loads and the inputs of a second copy, biased as
* the cell itself, so they see what the feedback wires give them. An ideal
* servo closed at DC only holds v(outp, outn) at zero, and the input common
* mode follows the output common mode as through the wires.

.param servo  = 100
.param lopen  = 1e9
.param cshort = 1e9

* ----------------------------------------------------------------------------
* Supply, bias and loads
* ----------------------------------------------------------------------------

Vvdd     vdd     0       {vdd}
Vvss     vss     0       0
Vvcm     vcm     0       {vdd/2}
Iibias   vdd     ibias   10u
Iiload   vdd     ibload  10u
Cloadp   outp    0       {cload}
Cloadn   outn    0       {cload}
Cloadlp  loadp   0       {cload}
Cloadln  loadn   0       {cload}

xdut     vdd     vss     inp   inn   outp   outn   ibias   vcm  gribo_ota
xload    vdd     vss     outn  outp  loadp  loadn  ibload  vcm  gribo_ota

* ----------------------------------------------------------------------------
* Servo and drive
* ----------------------------------------------------------------------------

Vset     vset    0       dc 0
Bservo   lservo  0       v = servo*(v(vset) - v(outp, outn))
Lservo   lservo  vid     {lopen}
Cservo   vid     drive   {cshort}
Vdrive   drive   0       dc 0 ac 1
Bcommon  common  0       v = (v(outp) + v(outn))/2
Einp     inp     common  vid  0  0.5
Einn     inn     common  vid  0  -0.5

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
ac dec 100 1 10e9
let gain      = v(outp, outn)/v(inp, inn)
let gain_db   = db(gain)
let gain_deg  = cph(gain)*180/pi
let gain_deg  = gain_deg - 360*floor((gain_deg[0] + 180)/360)
meas ac unity_hz WHEN gain_db=0 CROSS=1
meas ac unity_deg FIND gain_deg AT=unity_hz
let open_pm  = 180 + unity_deg
let open_ugf = unity_hz/1e6
let open_db  = gain_db[0]
echo "open_pm_deg = $&open_pm"
echo "open_ugf_mhz = $&open_ugf"
echo "open_gain_db = $&open_db"
.endc

.end
