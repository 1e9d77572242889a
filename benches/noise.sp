* ==============================================================================
* noise.sp  Channel output noise and 40 fC response
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

.param vddi_offset = 0
.param mode_ddf3  = 0
.param mode_tlong = 0

* KLU gives wrong .noise results, so the sparse solver is asked for by name.
.option sparse

* ------------------------------------------------------------------------------
* Channel, detector and load
* ------------------------------------------------------------------------------
* Supplies through the package and bond wire
Vsup  vsup  0 {vdd}
Rsup  vsup  vsupl 0.1
Lsup  vsupl vdd   1n
Vsupi vsupi 0 {vdd + vddi_offset}
Rsupi vsupn vsupil 0.1
Lsupi vsupil vddi 1n

* Mode inputs from a driver through 1 kOhm
Vddf3  ddf3_drive  0 {mode_ddf3 * vdd}
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {mode_tlong * vdd}
Rtlong tlong_drive tlong 1k

* The noise allowed on vddi is the thermal noise of Rsupinoise, copied in
* series with Vsupi. Rsupinoise carries no current, so vddi keeps its level.
Esupinoise vsupn vsupi vnoise 0 1
Rsupinoise vnoise 0 60
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* Electrons flow into the input: 2 uA for 20 ns (1 ns edges) is 40 fC
Idet in vddi dc 0 ac 1 pulse(0 2u 2u 1n 1n 19n 1)

.control
set wr_vecnames
set wr_singlescale

* 10 nV/sqrt(Hz) on vddi at every corner. Rsupinoise is set from the corner
* temperature, which reads back only after an analysis.
op
let vddi_noise = 10e-9
let rsupinoise_kelvin = @rsupinoise[temp] + 273.15
alter @rsupinoise[resistance] = vddi_noise^2 / (4 * 1.380649e-23 * rsupinoise_kelvin)
let vddi_noise_nv = vddi_noise * 1e9
echo "vddi_noise_nv = $&vddi_noise_nv"

* Output noise, with every device's contribution at every point
noise v(out) Idet dec 50 1 100meg 1
setplot noise1
wrdata noise.dat all

* 40 fC response
save v(out)
tran 2n 8u 0 10n
wrdata pulse40.dat v(out)
.endc

.end
