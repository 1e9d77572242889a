IBAS bias start-up and channel ready time
* ==============================================================================
* startup.sp  Bias start-up and baseline settling after power-up
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

* ------------------------------------------------------------------------------
* Channel on ramped supplies
* ------------------------------------------------------------------------------
.param vdd_delay  = 0
.param vdd_ramp   = 100u
.param vddi_delay = 0
.param vddi_ramp  = 100u

* Supplies through the package and bond wire
Vsup  vsup  0 pulse(0 {vdd} {vdd_delay} {vdd_ramp} 1n 1 2)
Rsup  vsup  vsupl 0.1
Lsup  vsupl vdd   1n
Vsupi vsupi 0 pulse(0 {vdd + vddi_offset} {vddi_delay} {vddi_ramp} 1n 1 2)
Rsupi vsupi vsupil 0.1
Lsupi vsupil vddi 1n

* Mode inputs from a driver through 1 kOhm
Vddf3  ddf3_drive  0 {mode_ddf3 * vdd}
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {mode_tlong * vdd}
Rtlong tlong_drive tlong 1k
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* A save in the netlist outlives the reset between the runs
.save v(vdd) v(vddi) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out) v(xdut.xchannel.vref)

.control
set wr_singlescale

* Both supplies together, slow ramp
tran 1u 2.5m
wrdata startup_slow.dat v(vdd) v(vddi) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out) v(xdut.xchannel.vref)

* Both supplies together, fast ramp
alterparam vdd_ramp = 1u
alterparam vddi_ramp = 1u
reset
tran 1u 2.5m
wrdata startup_fast.dat v(vdd) v(vddi) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out) v(xdut.xchannel.vref)

* vdd first, vddi 50 us later
alterparam vddi_delay = 50u
reset
tran 1u 2.5m
wrdata startup_vdd_first.dat v(vdd) v(vddi) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out) v(xdut.xchannel.vref)

* vddi first, vdd 50 us later
alterparam vddi_delay = 0
alterparam vdd_delay = 50u
reset
tran 1u 2.5m
wrdata startup_vddi_first.dat v(vdd) v(vddi) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] v(out) v(xdut.xchannel.vref)
.endc

.end
