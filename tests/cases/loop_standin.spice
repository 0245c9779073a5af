* ----------------------------------------------------------------------------
* loop_standin.spice : behavioral gribo_ota with a known differential gain
* ----------------------------------------------------------------------------
* The gain from v(inp, inn) to v(outp, outn) is polarity times the sum of a
* main path and a band-pass path, behind two further poles. The main path is
* a transconductance into an RC (gain, pole1) and one more RC (pole2). The
* band-pass path is a transconductance into a parallel RLC with its peak of
* boost at center Hz and quality factor q. Each output is an ideal source at
* vcm plus or minus half that gain, behind rout, and each input has cin to
* vss.
* Poles that a case doesn't use sit at 1e15 Hz, and the hand calculation
* keeps them.

.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
+ gain=1e4 pole1=1e3 pole2=1e15 pole3=1e15 pole4=1e15
+ boost=0 center=1e8 q=1 polarity=1 rout=1e-3 cin=0 rnode=1e3

* One turn in radians, because parameter expressions don't know pi in the
* HSPICE compatibility mode that the bench runs in
.param turn = {8*atan(1)}

* Main path
Gmain    vss    main   inp    inn    {gain/rnode}
Rmain    main   vss    {rnode}
Cmain    main   vss    {1/(turn*pole1*rnode)}
Emain    mainb  vss    main   vss    1
Rsecond  mainb  second {rnode}
Csecond  second vss    {1/(turn*pole2*rnode)}

* Band-pass path
Gband    vss    band   inp    inn    {boost/rnode}
Rband    band   vss    {rnode}
Lband    band   vss    {rnode/(turn*center*q)}
Cband    band   vss    {q/(turn*center*rnode)}

* Sum and further poles
Bsum     sum    vss    v = v(second) + v(band)
Rthird   sum    third  {rnode}
Cthird   third  vss    {1/(turn*pole3*rnode)}
Ethird   thirdb vss    third  vss    1
Rfourth  thirdb fourth {rnode}
Cfourth  fourth vss    {1/(turn*pole4*rnode)}

* Outputs
Eoutp    drivep vcm    fourth vss    {polarity/2}
Eoutn    driven vcm    fourth vss    {-polarity/2}
Routp    drivep outp   {rout}
Routn    driven outn   {rout}

* Inputs
Cinp     inp    vss    {cin}
Cinn     inn    vss    {cin}

* Reference input, near an nfet's diode voltage at 10 uA
Rbias    ibias  vss    60k
.ends
