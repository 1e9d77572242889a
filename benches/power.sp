* ==============================================================================
* power.sp  Quiescent supply power of the channel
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
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

.control
save i(vsup) i(vsupi) v(vsup) v(vsupi)
op

* Idle current from a transient, because a failed .op quietly turns into one
tran 10n 10u 5u
let last = length(time) - 1
let main = integ(i(vsup))[last] / (time[last] - time[0])
let quiet = integ(i(vsupi))[last] / (time[last] - time[0])
if ( main > 0 | quiet > 0 )
  echo "power.sp: supply current has the wrong sign"
  quit 1
end
let vsup_v = v(vsup)[last]
let vsupi_v = v(vsupi)[last]
let mw = -(main * vsup_v + quiet * vsupi_v) * 1000
let quiet_mw = -quiet * vsupi_v * 1000
echo "mw = $&mw"
echo "quiet_mw = $&quiet_mw"
.endc

.end
