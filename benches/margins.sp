* ==============================================================================
* margins.sp  Core device margins on the 80 fC transient
* ==============================================================================
* measure/margins.py puts the corner header, the cells and the channel levels
* in front of this deck and writes the lines of every core device at the
* three marked places.

.param vddi_offset = 0
.param mode_ddf3   = 0
.param mode_tlong  = 0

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

* Electrons flow into the input: 4 uA for 20 ns (1 ns edges) is 80 fC
Idet in vddi dc 0 pulse(0 4u 2u 1n 1n 19n 1)

.control
save v(out)
* <<device saves>>

* Currents at the operating point
op
* <<device currents>>

* Least margin of each device over the 80 fC transient. A device can be
* netlisted with drain and source swapped, and ngspice then gives a negative
* vds, so its magnitude is taken.
tran 2n 22u 0 10n
let swing = vecmax(v(out)) - vecmin(v(out))
echo "output swing = $&swing"
* <<device margins>>
.endc

.end
