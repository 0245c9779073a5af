* pfet_lvt_width : threshold of pfet_01v8_lvt against finger width
* ----------------------------------------------------------------------------
* pfet_lvt_width.sp : |V_T| at L = 0.5 um for five finger widths, tt 27 C
* ----------------------------------------------------------------------------
* Run from the repository root:
*   ngspice -b benches/review/pfet_lvt_width.sp
* The gm/ID tables hold 2 um fingers. The kit bins this device by width, so
* its threshold moves with the finger width that a design draws.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vg    g    0  -0.9
Vd    d    0  -0.9
X1    d    g  0  0  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1
X2    d    g  0  0  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5 nf=1
X3    d    g  0  0  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5 nf=1
X4    d    g  0  0  sky130_fd_pr__pfet_01v8_lvt W=5    L=0.5 nf=1
X5    d    g  0  0  sky130_fd_pr__pfet_01v8_lvt W=9    L=0.5 nf=1

.control
set num_threads = 1
op
echo "vth_w0p42 = $&@m.x1.msky130_fd_pr__pfet_01v8_lvt[vth]"
echo "vth_w1 = $&@m.x2.msky130_fd_pr__pfet_01v8_lvt[vth]"
echo "vth_w2 = $&@m.x3.msky130_fd_pr__pfet_01v8_lvt[vth]"
echo "vth_w5 = $&@m.x4.msky130_fd_pr__pfet_01v8_lvt[vth]"
echo "vth_w9 = $&@m.x5.msky130_fd_pr__pfet_01v8_lvt[vth]"
.endc

.end
