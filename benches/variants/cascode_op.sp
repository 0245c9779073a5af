* cascode_op : cascode bench with the saturation margin of every device
* ----------------------------------------------------------------------------
* cascode_op.sp : margin over V_DSAT of the four devices of each cascode
* ----------------------------------------------------------------------------
* Device parameters are reachable on the schematic only, because extraction
* renumbers the devices. Run with signoff sim and --schematic. The p-channel
* models report V_DS and V_DSAT as negative numbers, so the margin is taken on
* magnitudes. Margins are those of the copy whose output is held at in, and
* print in mV, cell by cell in the order of the bench, M1 to M4.

.include $ROOT/benches/cascode.sp

.control
op
let sat_s1 = 1000*(abs(@m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_s2 = 1000*(abs(@m.xsmall_in.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsmall_in.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_s3 = 1000*(abs(@m.xsmall_in.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsmall_in.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_s4 = 1000*(abs(@m.xsmall_in.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsmall_in.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m1 = 1000*(abs(@m.xmedium_in.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmedium_in.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m2 = 1000*(abs(@m.xmedium_in.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmedium_in.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = 1000*(abs(@m.xmedium_in.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmedium_in.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m4 = 1000*(abs(@m.xmedium_in.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmedium_in.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_l1 = 1000*(abs(@m.xlarge_in.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlarge_in.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_l2 = 1000*(abs(@m.xlarge_in.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlarge_in.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_l3 = 1000*(abs(@m.xlarge_in.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlarge_in.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_l4 = 1000*(abs(@m.xlarge_in.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlarge_in.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_p1 = 1000*(abs(@m.xpfet_in.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpfet_in.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_p2 = 1000*(abs(@m.xpfet_in.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpfet_in.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_p3 = 1000*(abs(@m.xpfet_in.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpfet_in.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_p4 = 1000*(abs(@m.xpfet_in.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpfet_in.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_t1 = 1000*(abs(@m.xstd_in.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xstd_in.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_t2 = 1000*(abs(@m.xstd_in.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xstd_in.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_t3 = 1000*(abs(@m.xstd_in.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xstd_in.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_t4 = 1000*(abs(@m.xstd_in.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xstd_in.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_margin_mv = $&sat_s1"
echo "sat_margin_mv = $&sat_s2"
echo "sat_margin_mv = $&sat_s3"
echo "sat_margin_mv = $&sat_s4"
echo "sat_margin_mv = $&sat_m1"
echo "sat_margin_mv = $&sat_m2"
echo "sat_margin_mv = $&sat_m3"
echo "sat_margin_mv = $&sat_m4"
echo "sat_margin_mv = $&sat_l1"
echo "sat_margin_mv = $&sat_l2"
echo "sat_margin_mv = $&sat_l3"
echo "sat_margin_mv = $&sat_l4"
echo "sat_margin_mv = $&sat_p1"
echo "sat_margin_mv = $&sat_p2"
echo "sat_margin_mv = $&sat_p3"
echo "sat_margin_mv = $&sat_p4"
echo "sat_margin_mv = $&sat_t1"
echo "sat_margin_mv = $&sat_t2"
echo "sat_margin_mv = $&sat_t3"
echo "sat_margin_mv = $&sat_t4"

* second route to the margin of cascode_small M1: its node voltage and 2 I/gm
let check_vds   = @m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[vds]
let check_vdsat = @m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let check_id    = @m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[id]
let check_gm    = @m.xsmall_in.xm1.msky130_fd_pr__nfet_01v8[gm]
let check_node  = v(xsmall_in.mid_in)
echo "check_vds = $&check_vds"
echo "check_vdsat = $&check_vdsat"
echo "check_id = $&check_id"
echo "check_gm = $&check_gm"
echo "check_node = $&check_node"
.endc

.end
