* ==============================================================================
* baseline.sp  Output baseline shift of one mismatch sample
* ==============================================================================
* The shift is this sample's output less the mismatch-free output of the same
* corner, both taken here. Any vref error then counts at its full gain to the
* output, as the next stage sees it.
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
save v(out) v(xdut.xchannel.vref)

* This sample, averaged over the last 10 us
tran 20n 20u 10u 200n
let last = length(time) - 1
let sample_out = integ(v(out))[last] / (time[last] - time[0])
let sample_drift = vecmax(v(out)) - vecmin(v(out))
set sample_value = "$&sample_out"
set sample_drift_value = "$&sample_drift"

* Mismatch-free reference
alterparam MC_MM_SWITCH = 0
reset
tran 20n 20u 10u 200n
let last = length(time) - 1
let nominal_out = integ(v(out))[last] / (time[last] - time[0])
let nominal_vref = integ(v(xdut.xchannel.vref))[last] / (time[last] - time[0])
let nominal_drift = vecmax(v(out)) - vecmin(v(out))

* A baseline that still moves is not a baseline
if ( $sample_drift_value > 1e-3 )
  echo "baseline.sp: sample output moves by $sample_drift_value V"
  quit 1
end
if ( nominal_drift > 1e-3 )
  echo "baseline.sp: mismatch-free output still moves"
  quit 1
end

let shift_mv = ($sample_value - nominal_out) * 1000
let systematic_mv = (nominal_out - nominal_vref) * 1000
echo "shift_mv = $&shift_mv"
echo "systematic_mv = $&systematic_mv"
.endc

.end
