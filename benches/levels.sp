* ==============================================================================
* levels.sp  Operating levels and headroom of every block
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0


* Supplies through the package and bond-wire resistance
Vsup  vsup  0 {vdd}
Rsup  vsup  vdd  1
Vsupi vsupi 0 {vdd + vddi_offset}
Rsupi vsupi vddi 1
Xdut  in out gain gain s1 s1 av av ref ref vddi vdd 0 ibas_open
Cdet  in 0 5p
Cload out 0 2p

.control
op

* Node levels
let in_v       = v(in)
let gain_v     = v(gain)
let follower_v = v(xdut.csaout)
let vref_v     = v(xdut.vref)
let vreff_v    = v(xdut.xshaper.vreff)
let shin_v     = v(xdut.shin)
let stage1_v   = v(s1)
let v2_v       = v(xdut.xshaper.xcore.v2)
let av2out_v   = v(av)
let out_v      = v(out)
let vbn_v      = v(xdut.vbn)
let vcn_v      = v(xdut.vcn)
let vbp_v      = v(xdut.vbp)
let vcp_v      = v(xdut.vcp)
set op_out = $&out_v

* Headroom at the 80 fC step (Q/Cf = 0.16 V)
let step = 0.16
let margin_below_gain_v     = gain_v
let margin_above_gain_v     = v(vdd) - gain_v - step
let margin_above_follower_v = v(vdd) - follower_v - step
let margin_vref_v           = vref_v - 0.15 - 0.65
let follower_to_vref_mv     = (follower_v - vref_v) * 1000

echo "in_v = $&in_v"
echo "gain_v = $&gain_v"
echo "follower_v = $&follower_v"
echo "vref_v = $&vref_v"
echo "vreff_v = $&vreff_v"
echo "shin_v = $&shin_v"
echo "stage1_v = $&stage1_v"
echo "v2_v = $&v2_v"
echo "av2out_v = $&av2out_v"
echo "out_v = $&out_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "margin_below_gain_v = $&margin_below_gain_v"
echo "margin_above_gain_v = $&margin_above_gain_v"
echo "margin_above_follower_v = $&margin_above_follower_v"
echo "margin_vref_v = $&margin_vref_v"
echo "follower_to_vref_mv = $&follower_to_vref_mv"

* The operating point must be a settled one
tran 20n 20u 15u
let last = length(time) - 1
let settled_out = integ(v(out))[last] / (time[last] - time[0])
let op_error = abs(settled_out - $op_out)
if ( op_error > 2e-3 )
  echo "levels.sp: operating point differs from the settled output"
  quit 1
end
.endc

.end
