IBAS supply rejection
* ==============================================================================
* supply.sp  Supply steps and sines as equivalent input charge
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.include benches/solver.spice

.param vddi_offset    = 0
.param mode_ddf3  = 0
.param mode_tlong = 0
.param charge_current = 2u
.param vdd_step       = 0
.param vddi_step      = 0

* ------------------------------------------------------------------------------
* Channel, detector and load
* ------------------------------------------------------------------------------
* Supplies through the package and bond wire. Each can step at
* 2 us with a 20 ns edge, and each carries the 10 mV of its AC run.
Vsup  vsup  0 dc {vdd} ac 10m pwl(0 {vdd} 2u {vdd} 2.02u {vdd + vdd_step})
Rsup  vsup  vsupl 0.1
Lsup  vsupl vdd   1n
Vsupi vsupi 0 dc {vdd + vddi_offset} ac 0 pwl(0 {vdd + vddi_offset} 2u {vdd + vddi_offset} 2.02u {vdd + vddi_offset + vddi_step})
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

* Electrons flow into the input: 2 uA for 20 ns (1 ns edges) is 40 fC
Idet in vddi dc 0 pulse(0 {charge_current} 2u 1n 1n 19n 1)

.control
save v(out)

* Charge gain at 40 fC, which turns every output excursion into charge
tran 2n 10u 0 10n
meas tran gain_base avg v(out) from=1.5u to=2u
meas tran gain_peak min v(out) from=2u to=8u
let gain_mv_fc = (gain_base - gain_peak) * 1000 / 40
if ( gain_mv_fc < 1 )
  echo "supply.sp: the 40 fC pulse gives $&gain_mv_fc mV/fC"
  quit 1
end
echo "gain_mv_fc = $&gain_mv_fc"
set gain = "$&gain_mv_fc"

* 1 mV step on vdd
alterparam charge_current = 0
alterparam vdd_step = 1m
reset
tran 2n 12u 0 10n
meas tran vdd_base avg v(out) from=1.5u to=2u
meas tran vdd_high max v(out) from=2u to=12u
meas tran vdd_low  min v(out) from=2u to=12u
let vdd_swing = max(abs(vdd_high - vdd_base), abs(vdd_low - vdd_base))
let step_fc_per_mv = vdd_swing * 1000 / $gain
echo "step_fc_per_mv = $&step_fc_per_mv"

* 1 mV step on vddi
alterparam vdd_step = 0
alterparam vddi_step = 1m
reset
tran 2n 12u 0 10n
meas tran vddi_base avg v(out) from=1.5u to=2u
meas tran vddi_high max v(out) from=2u to=12u
meas tran vddi_low  min v(out) from=2u to=12u
let vddi_swing = max(abs(vddi_high - vddi_base), abs(vddi_low - vddi_base))
let step_vddi_fc_per_mv = vddi_swing * 1000 / $gain
echo "step_vddi_fc_per_mv = $&step_vddi_fc_per_mv"

* 10 mV sines on vdd, as the peak of the small-signal response
alterparam vddi_step = 0
reset
op
ac dec 20 1k 10meg
meas ac sine_10k  find vm(out) at=10k
meas ac sine_100k find vm(out) at=100k
meas ac sine_1m   find vm(out) at=1meg
let sine_fc_10k  = sine_10k * 1000 / $gain
let sine_fc_100k = sine_100k * 1000 / $gain
let sine_fc_1m   = sine_1m * 1000 / $gain
echo "sine_fc_10k = $&sine_fc_10k"
echo "sine_fc_100k = $&sine_fc_100k"
echo "sine_fc_1m = $&sine_fc_1m"

* The same on vddi
alter @vsup[acmag] = 0
alter @vsupi[acmag] = 10m
ac dec 20 1k 10meg
meas ac sine_vddi_10k  find vm(out) at=10k
meas ac sine_vddi_100k find vm(out) at=100k
meas ac sine_vddi_1m   find vm(out) at=1meg
let sine_vddi_fc_10k  = sine_vddi_10k * 1000 / $gain
let sine_vddi_fc_100k = sine_vddi_100k * 1000 / $gain
let sine_vddi_fc_1m   = sine_vddi_1m * 1000 / $gain
echo "sine_vddi_fc_10k = $&sine_vddi_fc_10k"
echo "sine_vddi_fc_100k = $&sine_vddi_fc_100k"
echo "sine_vddi_fc_1m = $&sine_vddi_fc_1m"
.endc

.end
