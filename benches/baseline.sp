* ==============================================================================
* baseline.sp  Output baseline shift of one mismatch sample
* ==============================================================================
* The shift is this sample's output less the mismatch-free output of the same
* corner, both taken here. Any vref error then counts at its full gain to the
* output, as the next stage sees it.
.include cells/ibas_shaper.spice
.include cells/ibas.spice

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 ibas
Cdet  in 0 5p
Cload out 0 2p

.control
save v(out) v(xdut.xchannel.vref)

* This sample
op
tran 20n 20u
meas tran sample_out avg v(out) from=10u to=20u
meas tran sample_drift pp v(out) from=10u to=20u
set sample_value = $&sample_out
set sample_drift_value = $&sample_drift

* Mismatch-free reference
alterparam MC_MM_SWITCH = 0
reset
op
tran 20n 20u
meas tran nominal_out avg v(out) from=10u to=20u
meas tran nominal_vref avg v(xdut.xchannel.vref) from=10u to=20u
meas tran nominal_drift pp v(out) from=10u to=20u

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
