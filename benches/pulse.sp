* ==============================================================================
* pulse.sp  Channel response to 40 fC and 80 fC charges
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0

.param charge_current = 2u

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
Xdut  in out vddi vdd 0 ibas
Cdet  in 0 5p
Cload out 0 2p

* Electrons leave the input: 20 ns of current, 1 ns edges, area = current * 20 ns
Idet in 0 dc 0 pulse(0 {charge_current} 2u 1n 1n 19n 1)

.control
save v(out)

* 40 fC
op
tran 2n 22u
wrdata pulse40.dat v(out)

* 80 fC
alterparam charge_current = 4u
reset
op
tran 2n 22u
wrdata pulse80.dat v(out)
.endc

.end
