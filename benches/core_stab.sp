* ==============================================================================
* core_stab.sp  Stage-1 loop of the drawn DDF core
* ==============================================================================
* The whole channel is simulated, and the core sees its real coupling network,
* output pole and load. Only the stage-1 pair is opened, and the other loop
* pairs are joined. The configuration of the core supplies ibas_core itself
* (extracted once drawn), so the levels above it are included here.
.include cells/ibas_bias.spice
.include cells/ibas_csa.spice
.include cells/ibas_pz.spice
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
Xdut  in out gain gain s1_drive s1_load av av out ref ref ddf3 tlong vddi vdd 0 ibas_open
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* ------------------------------------------------------------------------------
* Stage-1 probe
* ------------------------------------------------------------------------------
Vs1 s1_load s1_drive dc 0 ac 0
Is1 0       s1_drive dc 0 ac 0

.control
save v(s1_drive) v(s1_load) i(vs1) v(av) v(xdut.vref)
set wr_singlescale
set wr_vecnames

* An operating point that failed would go on as a transient one, so the run
* stops unless both shaper amplifiers rest within 50 mV of vref.
op
let offset = vecmax(abs(v(s1_drive) - v(xdut.vref)) + abs(v(av) - v(xdut.vref)))
if offset > 0.05
  echo "core_stab.sp: shaper amplifier output $&offset V from vref"
  quit 1
end

* Series voltage, then shunt current
alter @vs1[acmag] = 1
ac dec 40 10 1e9
wrdata s1_v.dat v(s1_drive) v(s1_load)
alter @vs1[acmag] = 0

alter @is1[acmag] = 1
ac dec 40 10 1e9
wrdata s1_i.dat i(vs1)
.endc

.end
