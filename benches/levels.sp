IBAS operating levels and device margins
* ==============================================================================
* levels.sp  Operating levels, headroom and device saturation margins
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0


* Supplies through the package and bond wire
Vsup  vsup  0 {vdd}
Rsup  vsup  vsupl 0.1
Lsup  vsupl vdd   1n
Vsupi vsupi 0 {vdd + vddi_offset}
Rsupi vsupi vsupil 0.1
Lsupi vsupil vddi 1n

* Mode inputs from a driver through 1 kOhm
Vddf3  ddf3_drive  0 {mode_ddf3 * vdd}
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {mode_tlong * vdd}
Rtlong tlong_drive tlong 1k
Xdut  in out gain gain s1 s1 av av out ref ref ddf3 tlong vddi vdd 0 ibas_open
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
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

* Saturation margin, Vds less Vdsat, of every device of the charge amplifier
* and the bias that must stay saturated (start-up switches aside)
let vdsmargin_m1_mv    = (@m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_msink_mv = (@m.xdut.xcsa.xmsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmsink.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mcn_mv   = (@m.xdut.xcsa.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmcn.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mload_mv = (@m.xdut.xcsa.xmload.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcsa.xmload.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mcp_mv   = (@m.xdut.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let vdsmargin_msf_mv   = (@m.xdut.xcsa.xmsf.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcsa.xmsf.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let vdsmargin_msfi_mv  = (@m.xdut.xcsa.xmsfi.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcsa.xmsfi.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mn1_mv   = (@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mn2_mv   = (@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mp1_mv   = (@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mp2_mv   = (@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mn4_mv   = (@m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mp4_mv   = (@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mp3_mv   = (@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mn3_mv   = (@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mpcn_mv  = (@m.xdut.xbias.xmpcn.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmpcn.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mncn_mv  = (@m.xdut.xbias.xmncn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmncn.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mncp_mv  = (@m.xdut.xbias.xmncp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmncp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mpcp_mv  = (@m.xdut.xbias.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let vdsmargin_mr1_mv   = (@m.xdut.xbias.xmr1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmr1.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mrsk_mv  = (@m.xdut.xbias.xmrsk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmrsk.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mrcn_mv  = (@m.xdut.xbias.xmrcn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmrcn.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let vdsmargin_mrld_mv  = (@m.xdut.xbias.xmrld.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmrld.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsmargin_mrcp_mv  = (@m.xdut.xbias.xmrcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmrcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let vdsmargin_mrsf_mv  = (@m.xdut.xbias.xmrsf.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmrsf.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let vdsmargin_mrsfi_mv = (@m.xdut.xbias.xmrsfi.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmrsfi.msky130_fd_pr__pfet_01v8[vdsat]) * 1000

echo "vdsmargin_m1_mv = $&vdsmargin_m1_mv"
echo "vdsmargin_msink_mv = $&vdsmargin_msink_mv"
echo "vdsmargin_mcn_mv = $&vdsmargin_mcn_mv"
echo "vdsmargin_mload_mv = $&vdsmargin_mload_mv"
echo "vdsmargin_mcp_mv = $&vdsmargin_mcp_mv"
echo "vdsmargin_msf_mv = $&vdsmargin_msf_mv"
echo "vdsmargin_msfi_mv = $&vdsmargin_msfi_mv"
echo "vdsmargin_mn1_mv = $&vdsmargin_mn1_mv"
echo "vdsmargin_mn2_mv = $&vdsmargin_mn2_mv"
echo "vdsmargin_mp1_mv = $&vdsmargin_mp1_mv"
echo "vdsmargin_mp2_mv = $&vdsmargin_mp2_mv"
echo "vdsmargin_mn4_mv = $&vdsmargin_mn4_mv"
echo "vdsmargin_mp4_mv = $&vdsmargin_mp4_mv"
echo "vdsmargin_mp3_mv = $&vdsmargin_mp3_mv"
echo "vdsmargin_mn3_mv = $&vdsmargin_mn3_mv"
echo "vdsmargin_mpcn_mv = $&vdsmargin_mpcn_mv"
echo "vdsmargin_mncn_mv = $&vdsmargin_mncn_mv"
echo "vdsmargin_mncp_mv = $&vdsmargin_mncp_mv"
echo "vdsmargin_mpcp_mv = $&vdsmargin_mpcp_mv"
echo "vdsmargin_mr1_mv = $&vdsmargin_mr1_mv"
echo "vdsmargin_mrsk_mv = $&vdsmargin_mrsk_mv"
echo "vdsmargin_mrcn_mv = $&vdsmargin_mrcn_mv"
echo "vdsmargin_mrld_mv = $&vdsmargin_mrld_mv"
echo "vdsmargin_mrcp_mv = $&vdsmargin_mrcp_mv"
echo "vdsmargin_mrsf_mv = $&vdsmargin_mrsf_mv"
echo "vdsmargin_mrsfi_mv = $&vdsmargin_mrsfi_mv"

compose vdsmargins values $&vdsmargin_m1_mv $&vdsmargin_msink_mv $&vdsmargin_mcn_mv $&vdsmargin_mload_mv $&vdsmargin_mcp_mv $&vdsmargin_msf_mv $&vdsmargin_msfi_mv $&vdsmargin_mn1_mv $&vdsmargin_mn2_mv $&vdsmargin_mp1_mv $&vdsmargin_mp2_mv $&vdsmargin_mn4_mv $&vdsmargin_mp4_mv $&vdsmargin_mp3_mv $&vdsmargin_mn3_mv $&vdsmargin_mpcn_mv $&vdsmargin_mncn_mv $&vdsmargin_mncp_mv $&vdsmargin_mpcp_mv $&vdsmargin_mr1_mv $&vdsmargin_mrsk_mv $&vdsmargin_mrcn_mv $&vdsmargin_mrld_mv $&vdsmargin_mrcp_mv $&vdsmargin_mrsf_mv $&vdsmargin_mrsfi_mv
let least_vds_margin_mv = vecmin(vdsmargins)
echo "least_vds_margin_mv = $&least_vds_margin_mv"

* The operating point must be a settled one
tran 20n 20u 15u 200n
let last = length(time) - 1
let settled_out = integ(v(out))[last] / (time[last] - time[0])
let op_error = abs(settled_out - $op_out)
if ( op_error > 2e-3 )
  echo "levels.sp: operating point differs from the settled output"
  quit 1
end
.endc

.end
