* ==============================================================================
* ddf.sp  DDF transfer of the shaper core, AC run
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

* ------------------------------------------------------------------------------
* Channel, detector and load
* ------------------------------------------------------------------------------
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
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* Test current into the virtual ground of stage 1, beside the coupling network
Itest 0 xdut.xchannel.shin dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(xdut.av) v(xdut.xchannel.xshaper.xcore.v2) v(out) v(ddf3) v(vdd)
op
wrdata mode.dat v(ddf3) v(vdd)
ac dec 20 1k 10meg
wrdata ddf.dat v(xdut.av) v(xdut.xchannel.xshaper.xcore.v2) v(out)
.endc

.end
