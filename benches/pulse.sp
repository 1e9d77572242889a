* ==============================================================================
* pulse.sp  Channel response to 40 fC and 80 fC charges
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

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

* Mode inputs from a driver through 1 kOhm
Vddf3  ddf3_drive  0 {mode_ddf3 * vdd}
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {mode_tlong * vdd}
Rtlong tlong_drive tlong 1k
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* Electrons flow into the input: 20 ns of current, 1 ns edges, area = current * 20 ns
Idet in vddi dc 0 pulse(0 {charge_current} 2u 1n 1n 19n 1)

.control
save v(out)

* 40 fC
tran 2n 14u 0 10n
wrdata pulse40.dat v(out)

* 80 fC
alterparam charge_current = 4u
reset
tran 2n 14u 0 10n
wrdata pulse80.dat v(out)
.endc

.end
