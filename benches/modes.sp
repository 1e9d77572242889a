* ==============================================================================
* modes.sp  Mode changes during idle and the pulse of each mode
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

* Input that steps: 0 for ddf3, 1 for tlong. The other input holds its mode.
.param toggle = 0
.param cload  = 2p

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

* Mode inputs from a driver through 1 kOhm. The stepped input goes high at
* 15 us and low again at 35 us, 10 ns edges, between the pulses. Numparam
* pastes a brace into a B-source as bare text, without parentheses, so each
* one is put inside its own.
Vstep  step 0 pwl(0 0 15u 0 15.01u 1 35u 1 35.01u 0)
Bddf3  ddf3_drive  0 v = ({vdd}) * (({1 - toggle}) * v(step) + ({toggle * mode_ddf3}))
Rddf3  ddf3_drive  ddf3  1k
Btlong tlong_drive 0 v = ({vdd}) * (({toggle}) * v(step) + ({(1 - toggle) * mode_tlong}))
Rtlong tlong_drive tlong 1k
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 {cload}

* 40 fC at 5 us (base mode), 25 us (stepped mode) and 45 us (base mode).
* The 10 us stretches leave 0.1% of a 1 us pulse at the next step.
Idet in vddi dc 0 pulse(0 {charge_current} 5u 1n 1n 19n 20u)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ddf3) v(tlong)
tran 2n 55u 0 10n
wrdata modes.dat v(out) v(ddf3) v(tlong)
.endc

.end
