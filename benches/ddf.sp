* ==============================================================================
* ddf.sp  DDF time constants of the shaper as drawn
* ==============================================================================
* Element values come from the operating point of the channel. The kit's
* resistance parameter leaves out the temperature coefficient, which all
* shaper resistors share, so the ratio is exact at every corner and the
* absolute time constants are exact at 27 C only.
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0

* Supplies through the package and bond-wire resistance
Vsup  vsup  0 {vdd}
Rsup  vsup  vdd  1
Vsupi vsupi 0 {vdd + vddi_offset}
Rsupi vsupi vddi 1
Xdut  in out vddi vdd 0 ibas
Cdet  in 0 5p
Cload out 0 2p

.control
op

* Resistors: head plus body
let r1  = @r.xdut.xchannel.xshaper.xr1a.rhead[resistance] + @r.xdut.xchannel.xshaper.xr1a.rbody[resistance]
let r1  = r1 + @r.xdut.xchannel.xshaper.xr1b.rhead[resistance] + @r.xdut.xchannel.xshaper.xr1b.rbody[resistance]
let r2  = @r.xdut.xchannel.xshaper.xr2.rhead[resistance] + @r.xdut.xchannel.xshaper.xr2.rbody[resistance]
let rfb = @r.xdut.xchannel.xshaper.xrfb.rhead[resistance] + @r.xdut.xchannel.xshaper.xrfb.rbody[resistance]
let rg  = @r.xdut.xchannel.xshaper.xrg.rhead[resistance] + @r.xdut.xchannel.xshaper.xrg.rbody[resistance]
let r3  = @r.xdut.xchannel.xshaper.xr3.rhead[resistance] + @r.xdut.xchannel.xshaper.xr3.rbody[resistance]

* Capacitors: four units each
let c1 = @c.xdut.xchannel.xshaper.xc1a.c1[capacitance] + @c.xdut.xchannel.xshaper.xc1b.c1[capacitance]
let c1 = c1 + @c.xdut.xchannel.xshaper.xc1c.c1[capacitance] + @c.xdut.xchannel.xshaper.xc1d.c1[capacitance]
let c2 = @c.xdut.xchannel.xshaper.xc2a.c1[capacitance] + @c.xdut.xchannel.xshaper.xc2b.c1[capacitance]
let c2 = c2 + @c.xdut.xchannel.xshaper.xc2c.c1[capacitance] + @c.xdut.xchannel.xshaper.xc2d.c1[capacitance]
let c3 = @c.xdut.xchannel.xshaper.xc3.c1[capacitance] + 2p

* Conditions: R1*C1/Av2 = 2*tau and R2*C2 = tau/2, so coincident poles need R1*C1/Av2 = 4*R2*C2
let av2 = 1 + rfb / rg
let tau_ns = r1 * c1 / (2 * av2) * 1e9
let coincidence = r1 * c1 / (4 * av2 * r2 * c2)
let output_tau_ns = r3 * c3 * 1e9
echo "av2 = $&av2"
echo "tau_ns = $&tau_ns"
echo "coincidence = $&coincidence"
echo "output_tau_ns = $&output_tau_ns"
.endc

.end
