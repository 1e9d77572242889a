* ==============================================================================
* modes.sp  Mode changes during idle and the pulse of each mode
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0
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

* Mode inputs from a driver through 1 kOhm. ddf3 goes high at 30 us and low
* again at 80 us, 10 ns edges, between the pulses.
Vddf3  ddf3_drive  0 pwl(0 0 30u 0 30.01u {vdd} 80u {vdd} 80.01u 0)
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {mode_tlong * vdd}
Rtlong tlong_drive tlong 1k
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* 40 fC at 10 us (default mode), 60 us (ddf3) and 110 us (default)
Idet in vddi dc 0 pulse(0 {charge_current} 10u 1n 1n 19n 50u)

.control
save v(out) v(ddf3)
op
tran 2n 125u
wrdata modes.dat v(out) v(ddf3)
.endc

.end
