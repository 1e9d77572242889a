* ==============================================================================
* switches.sp  On-resistance and leakage of the core's mode switches
* ==============================================================================
* measure/switches.py puts the corner header, the cells and the channel levels
* in front of this deck, runs it once with tlong low and once with it high,
* and writes the lines of every switch and string node at the marked places.

.param vddi_offset  = 0
.param mode_ddf3    = 0
.param mode_tlong   = 0
.param switch_tlong = 0

.param charge_current = 0.4u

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

* Mode inputs from a driver through 1 kOhm. mode_ddf3 sets the order, and
* switch_tlong the peaking time of this run.
Vddf3  ddf3_drive  0 {mode_ddf3 * vdd}
Rddf3  ddf3_drive  ddf3  1k
Vtlong tlong_drive 0 {switch_tlong * vdd}
Rtlong tlong_drive tlong 1k
Xdut  in out ddf3 tlong vddi vdd 0 ibas
* The detector returns to the quiet supply, as its bias network does
Cdet  in vddi 5p
Cload out 0 2p

* Test current into the virtual ground of stage 1
Itest 0 xdut.xchannel.shin dc 0

* Electrons flow into the input: 0.4 uA for 20 ns is 8 fC, 4 uA is 80 fC
Idet in vddi dc 0 pulse(0 {charge_current} 2u 1n 1n 19n 1)

* A resistor across each switch on a string, open until the bypassed runs
* <<bypass resistors>>

.control
set wr_singlescale
set wr_vecnames
* <<node saves>>

* Conductance and leakage of every switch device at the operating point
op
* <<device values>>

* Output shift for 10 nA into the virtual ground, which turns the leakage
* into a baseline shift
let output_rest = v(out)
echo "output at rest = $&output_rest"
alter @itest[dc] = 1e-8
op
let output_test = v(out)
echo "output with test current = $&output_test"
alter @itest[dc] = 0

* 8 fC, then with each closed switch bypassed by 1 Ohm
tran 2n 8u 0 10n
* <<small writes>>
* <<small bypass>>
tran 2n 8u 0 10n
* <<small bypassed writes>>

* 80 fC. The reset reads the deck again, which opens the bypasses.
alterparam charge_current = 4u
reset
tran 2n 8u 0 10n
* <<full writes>>
* <<full bypass>>
tran 2n 8u 0 10n
* <<full bypassed writes>>
.endc

.end
