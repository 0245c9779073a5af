* m1_saturation : saturation voltage of the folding sink M1 against temperature
* ----------------------------------------------------------------------------
* m1_saturation.sp : vdsat of a folding sink at 40 uA, tt
* ----------------------------------------------------------------------------
* Run from the repository root:
*   ngspice -b benches/review/m1_saturation.sp
* It loads the kit's combined library once and prints one line a temperature.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vx = 0.5

Vx    x    0  {vx}
Vg    g    0  0.6
XM1   x    g  0  0  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 m=1

.control
set num_threads = 1
foreach t -40 27 125
  set temp = $t
  option temp = $t
  * gate voltage for 40 uA by bisection, 30 steps
  let lo = 0.2
  let hi = 1.2
  let n = 0
  while n < 30
    let mid = (lo + hi)/2
    alter vg dc = mid
    op
    if -i(vx) > 40e-6
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let vdsat_mv = 1000*@m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let vgs = v(g)
  echo "temp = $t vgs_v = $&vgs vdsat_mv = $&vdsat_mv"
end
.endc

.end
