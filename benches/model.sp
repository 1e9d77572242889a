* ==============================================================================
* model.sp  Block runs behind the behavioural model, one corner
* ==============================================================================
* model/bench.py puts the corner header, the cells and the channel levels in
* front of this deck and runs it in its own folder.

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

* 2 nV/sqrt(Hz) on vddi, as in the noise bench
Esupinoise vsupn vsupi vnoise 0 1
Rsupinoise vnoise 0 60
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* Electrons flow into the input: 2 uA for 20 ns (1 ns edges) is 40 fC
Idet in vddi dc 0 ac 1 pulse(0 2u 2u 1n 1n 19n 1)

* Test current into the virtual ground of stage 1, beside the coupling network
Itest 0 xdut.xchannel.shin dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let vddi_noise = 10e-9
let rsupinoise_kelvin = @rsupinoise[temp] + 273.15
alter @rsupinoise[resistance] = vddi_noise^2 / (4 * 1.380649e-23 * rsupinoise_kelvin)

* Charge gain: the detector, then the test current, into the same shaper
ac dec 20 1 100meg
wrdata detector.dat v(out)
alter @idet[acmag] = 0
alter @itest[acmag] = 1
ac dec 20 1 100meg
wrdata core.dat v(out) v(xdut.av) v(xdut.s1) v(xdut.xchannel.xshaper.xcore.v2) v(xdut.xchannel.shin) v(xdut.xchannel.xshaper.xcore.v3)
alter @itest[acmag] = 0
alter @idet[acmag] = 1

* Input noise at two detector capacitances
* Each noise run leaves its integrated plot current, after its spectrum.
noise v(out) Idet dec 20 1 100meg 1
setplot previous
wrdata noise_5p.dat all
alter cdet = 10p
noise v(out) Idet dec 20 1 100meg 1
setplot previous
wrdata noise_10p.dat all
alter cdet = 5p

* 40 fC through the transistors
save v(out)
tran 2n 8u 0 10n
wrdata pulse40.dat v(out)
.endc

.end
