* op : operating point of gribo_ota with its inputs at vcm
* ----------------------------------------------------------------------------
* op.sp : supply current and output common mode of gribo_ota
* ----------------------------------------------------------------------------
* The deck runs inside gribo.opbench, which adds the saves and prints the
* junction, boost and headroom figures, because those devices are found by
* their body nets in the cell's netlist.

* ----------------------------------------------------------------------------
* Supply, analog ground and inputs
* ----------------------------------------------------------------------------
* The 10 uA reference is drawn from vdd, so i(Vvdd) carries it as well.

Vvdd     vdd    0      {vdd}
Vvss     vss    0      0
Vvcm     vcm    0      {vdd/2}
Vinp     inp    vcm    0
Vinn     inn    vcm    0
Iibias   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------------

xdut     vdd    vss    inp   inn   outp   outn   ibias   vcm   gribo_ota
Coutp    outp   vss    {cload}
Coutn    outn   vss    {cload}

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op
let idd_ua        = -1e6*i(vvdd)
let vocm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "idd_ua = $&idd_ua"
echo "vocm_error_mv = $&vocm_error_mv"
.endc

.end
