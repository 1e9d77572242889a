IBAS bias start-up and channel ready time
* ==============================================================================
* startup.sp  Bias start-up and baseline settling after power-up
* ==============================================================================

.include cells/ibas_shaper.spice
.include cells/ibas.spice

* ------------------------------------------------------------------------------
* Channel on a ramped supply
* ------------------------------------------------------------------------------
.param ramp = 100u
Vdd  vdd 0 pwl(0 0 {ramp} {vdd})
Vddi vddi 0 pwl(0 0 {ramp} {vdd})
Vss  vss 0 0
Xdut in out vddi vdd vss ibas
Cdet in  vss 5p
Cout out vss 2p

* A save in the netlist outlives the reset between the two runs
.save v(vdd) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out)

.control
set wr_singlescale

* Slow ramp, then fast ramp
tran 200n 2.5m 0 200n
wrdata startup_slow.dat v(vdd) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out)
alterparam ramp = 1u
reset
tran 200n 2.5m 0 200n
wrdata startup_fast.dat v(vdd) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out)
.endc

.end
