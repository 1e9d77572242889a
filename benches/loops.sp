* ==============================================================================
* loops.sp  Channel with its five loops opened for double injection
* ==============================================================================
* Every loop pair of ibas_open is joined through a zero-volt probe, so the
* channel is whole. Each loop in turn gets a series voltage, then a shunt
* current, with the real source and load on both sides of its probe.
.include cells/ibas_shaper.spice
.include cells/ibas.spice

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
Xdut  in a3_drive csa_drive csa_load s1_drive s1_load av_drive av_load a3_load ref_drive ref_load ddf3 tlong vddi vdd 0 ibas_open
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload a3_drive 0 2p

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
Vcsa csa_load csa_drive dc 0 ac 0
Icsa 0        csa_drive dc 0 ac 0
Vs1  s1_load  s1_open   dc 0 ac 0
Is1  0        s1_drive  dc 0 ac 0
Ls1  s1_open  s1_drive  1p
Cs1  s1_load  0         1a
Vav  av_load  av_open   dc 0 ac 0
Iav  0        av_drive  dc 0 ac 0
Lav  av_open  av_drive  1p
Cav  av_load  0         1a
Vref ref_load ref_drive dc 0 ac 0
Iref 0        ref_drive dc 0 ac 0
Va3  a3_load  a3_drive  dc 0 ac 0
Ia3  0        a3_drive  dc 0 ac 0

.control
save v(csa_drive) v(csa_load) v(s1_drive) v(s1_load) v(av_drive) v(av_load) v(ref_drive) v(ref_load)
save v(a3_drive) v(a3_load)
save i(vcsa) i(vs1) i(vav) i(vref) i(va3) v(xdut.vref)
set wr_singlescale
set wr_vecnames

* An operating point that failed would go on as a transient one, so the run
* stops unless both shaper amplifiers rest within 50 mV of vref.
op
let offset = vecmax(abs(v(s1_drive) - v(xdut.vref)) + abs(v(av_drive) - v(xdut.vref)))
if offset > 0.05
  echo "loops.sp: shaper amplifier output $&offset V from vref"
  quit 1
end

* In ddf3 the Av3 loop sits inside the DDF loop, and Cx closes a loop of its
* own through Av2. For the Av3 runs the inductors open both at the stage-1 and
* Av2 outputs for AC, and s1load and avload are held at AC ground, so Av3 sees
* R1b and Cx as loads only.
if $?isolate_av3
  alter @ls1[inductance] = 1e6
  alter @cs1[capacitance] = 1
  alter @lav[inductance] = 1e6
  alter @cav[capacitance] = 1
end

* The including deck names its loops in $loops, so each bench runs only its own
foreach loop $loops
  alter @v{$loop}[acmag] = 1
  ac dec 40 10 1e9
  wrdata {$loop}_v.dat v({$loop}_drive) v({$loop}_load)
  alter @v{$loop}[acmag] = 0
  alter @i{$loop}[acmag] = 1
  ac dec 40 10 1e9
  wrdata {$loop}_i.dat i(v{$loop})
  alter @i{$loop}[acmag] = 0
end
.endc

