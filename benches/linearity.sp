* ==============================================================================
* linearity.sp  Output peak at eight charges from 2 to 80 fC
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

.param charge_current = 0.1u

* The 1 us modes return to half their peak about 2.7 us after the charge
.csparam stop_time = {5u + 3u * mode_tlong}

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

* 20 ns current pulse, 0.05 uA per fC
Idet in vddi dc 0 pulse(0 {charge_current} 2u 1n 1n 19n 1)

.control
save v(out)
let step = 0.05u
foreach charge 2 5 10 20 30 40 60 80
  let current = $charge * step
  alterparam charge_current = $&current
  reset
  tran 2n $&stop_time 0 10n
  if $charge < 10
    wrdata lin_0{$charge}.dat v(out)
  else
    wrdata lin_{$charge}.dat v(out)
  end
end
.endc

.end
