* tub_op : tub bench with the operating point of every gate-driven device
* ----------------------------------------------------------------------------
* tub_op.sp : schematic gmbs/gm and saturation margin beside gmb_ratio
* ----------------------------------------------------------------------------
* Device parameters are reachable on the schematic only, because extraction
* renumbers the devices. Run with signoff sim and --schematic.

.include $ROOT/benches/tub.sp

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
* The p-channel model reports V_DS and V_DSAT as negative numbers, so the
* margin is taken on magnitudes.

.control
op

let op_ns = @m.xg_ns.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]/@m.xg_ns.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let op_nm = @m.xg_nm.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]/@m.xg_nm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let op_nl = @m.xg_nl.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]/@m.xg_nl.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let op_ps = @m.xg_ps.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs]/@m.xg_ps.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let op_pm = @m.xg_pm.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs]/@m.xg_pm.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let op_pl = @m.xg_pl.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs]/@m.xg_pl.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]

let sat_ns = 1000*(abs(@m.xg_ns.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg_ns.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_nm = 1000*(abs(@m.xg_nm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg_nm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_nl = 1000*(abs(@m.xg_nl.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg_nl.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_ps = 1000*(abs(@m.xg_ps.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg_ps.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_pm = 1000*(abs(@m.xg_pm.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg_pm.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_pl = 1000*(abs(@m.xg_pl.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg_pl.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))

echo "op_gmb_ratio = $&op_ns"
echo "op_gmb_ratio = $&op_nm"
echo "op_gmb_ratio = $&op_nl"
echo "op_gmb_ratio = $&op_ps"
echo "op_gmb_ratio = $&op_pm"
echo "op_gmb_ratio = $&op_pl"
echo "sat_margin_mv = $&sat_ns"
echo "sat_margin_mv = $&sat_nm"
echo "sat_margin_mv = $&sat_nl"
echo "sat_margin_mv = $&sat_ps"
echo "sat_margin_mv = $&sat_pm"
echo "sat_margin_mv = $&sat_pl"
.endc

.end
