* ----------------------------------------------------------------------------
* loop_garbled.spice : loop stand-in cut off in its main path, without .ends
* ----------------------------------------------------------------------------

.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
+ gain=1e4 pole1=1e3 pole2=1e15 pole3=1e15 pole4=1e15
+ boost=0 center=1e8 q=1 polarity=1 rout=1e-3 rnode=1e3

.param turn = {8*atan(1)}

* Main path
Gmain    vss    main   inp    inn    {gain/rnode}
Rmain    main   vss    {rnode}
Cmain    main   vss    {1/(turn*pole1
