* mirror_op : mirror bench with the operating point of mirror_small
* ----------------------------------------------------------------------------
* mirror_op.sp : currents, gm and gmbs of the mirror_small output device
* ----------------------------------------------------------------------------
* Device parameters are reachable on the schematic only, because extraction
* renumbers the devices. Run with signoff sim and --schematic.

.include $ROOT/benches/mirror.sp

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
op

let out_small  = i(Vout_s)
let ref_small  = i(Vref_s)
let gm_small   = @m.xsmall.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmbs_small = @m.xsmall.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let gds_small  = @m.xsmall.xm2.msky130_fd_pr__nfet_01v8[gds]
let in_small   = v(in_s)

echo "out_current_a = $&out_small"
echo "ref_current_a = $&ref_small"
echo "op_gm = $&gm_small"
echo "op_gmbs = $&gmbs_small"
echo "op_gds = $&gds_small"
echo "in_voltage_v = $&in_small"
.endc

.end
