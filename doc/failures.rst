=====================
IBAS design failures
=====================

Each design failure met while building the channel is kept here with its
cause and its fix. Channel figures come from `signoff sim signoff/ibas.toml
BENCH --corner C` unless a note names another run. Figures before the core
was drawn (Sections 2.1 to 2.8, 3.1 to 3.8, 4.1 to 4.4 and the first part of
Section 5) come from the schematic. Later notes say for each figure whether
the core was the schematic or Magic's extraction of layout/ibas_core.tcl. Block figures marked "block
deck" come from plain ngspice decks of one block with the kit's combined
models, which were run while designing and are not kept in the project.

1. Peaking time over the RC corners
===================================

The peaking-time row (425 to 575 ns at every corner) follows the product of
the res_high_po and cap_mim_m3_1 values. The kit moves that product by a
factor of about 1.22 at ss_cold and 0.78 at ff_hot, and the measured peaking
times spread by 1.55:1 between those corners in every attempt, against the
1.35:1 of the window. No untrimmed RC time constant can meet the row at both
corners, and the specification allows no trim.

Each attempt is kept as a record under doc/attempts, with its change, its
figure at every corner and the run that made it. They are summarised in the
table below.

=========  ==========================================  ========  =========  ========
Attempt    Change                                      tt (ns)   ss_cold    ff_hot
=========  ==========================================  ========  =========  ========
1          core re-centred on its fitted poles,        495       607        393
           output pole 211 ns (extracted core)
2          first cut, output pole 200 ns (schematic)   507       620        399
3          first cut, output pole 225 ns (schematic)   523       641        414
=========  ==========================================  ========  =========  ========

Attempt 1 was the design of the core before the output buffer and misses
the window by 32 ns at ss_cold and 32 ns at ff_hot, the least worst-corner
miss of the three. The present core, with Av3 and centred on the extraction
less the doubled MIM overlap (Section 7.8), gave 515, 645 and 403 ns on the
raw extraction (signoff run before the corrected extraction), because
Av3 added about 36 ns of delay at ss_cold, where the bias currents halve. On
the corrected extraction with the rebuilt Av3 and the Av2 reference it gives
497, 615 and 390 ns (signoff run with the 10 ns step, Section 8.16). It replaces the first
cut as designed (output pole 250 ns, 540, 662 and 428 ns), which missed by
87 ns at ss_cold. The row stays on signoff/pending. The typical corner is
held by the project rows peaking_time_tt and peaking_time_centre.

2. Charge amplifier and bias
============================

2.1 Start-up device without a model bin
----------------------------------------

The .op at ss_cold stopped with "Pclm not positive" on a W = 0.42 um,
L = 20 um pfet_01v8 start-up pull-up. The size falls in a bin of the ss model
that is broken for it. The pull-up is now W = 1 um, L = 8 um (block deck).

2.2 vref 9 mV above the follower output
---------------------------------------

vref came out 9 mV above the follower output at every corner (block deck),
which puts 6 mV on the baseline. The replica cascodes were 1 um wide, and
the replica of M1 ran at another current density from a single 800 um device
against fingers of 20 um. The replica cascodes now carry 5 uA, M1 is drawn
as fingers of the replica's width, and both run at 0.5 uA/um. The difference
is under 1 mV at every corner (levels bench).

2.3 Phase margin of the charge amplifier
----------------------------------------

The CSA loop had 58 degrees at tt (block deck), because the fold-node pole
sat near the crossing. A 1.5 pF capacitor from the gain node to vss moves the
crossing down. The margin is 79 to 82 degrees (stab_csa bench).

2.4 Noise of the folding-sink mirror
------------------------------------

The folding sink mirrors its 10 uA reference 45 times. Unfiltered, its gate
noise gave an ENC of about 2,750 e- (block deck, ideal CR-RC^2 weighting). An
RC filter on the sink gate removes it. The filter capacitor matters and the
resistor does not: 1 MOhm with 50 pF gave 379 e-, 10 MOhm with 30 pF gave
399 e-. The gate now has 4 MOhm and 50 pF.

2.5 Bias start-up slowed by the filters
---------------------------------------

settle_us was 57 us at tt and 44 us at ss_cold, against 20 us, because the
filter capacitors charged from the vbn diode of the beta-multiplier core. vbn
now comes from a diode branch of its own, and the PMOS load filter has
10 MOhm. settle_us is under 1 us at every corner (startup bench).

2.6 Slow follower
-----------------

The first follower (pfet_01v8_lvt W = 20 um at 30 uA) had about 8.5 kOhm of
output resistance, because the low-threshold device reaches a gm/Id of only
about 10. With Cc it made a 150 ns pole, and the peaking time was 593 ns at
tt (pulse bench). The follower now runs at 60 uA with W = 100 um (1.3 kOhm),
its vref copy in ibas_bias is exact, and Rx was cut from 4 to 2 kOhm. The
peaking time is 547 ns at tt.

2.7 Bias noise at the output
----------------------------

The first channel gave an ENC of 401 e- at tt, with the bias block carrying
55% of the output noise power (noise bench). Most of it came from the vcn
line (30%) and from vbp (20%). The fold node follows vcn, and M1's output
conductance turns that movement into current at the gain node. vbp reached
the follower's current source unfiltered. Both cascode gates now have a
4 MOhm, 3 pF filter inside the CSA, and the follower source takes the
filtered vbp. The ENC is 275 e- at tt, and the bias share is 2.8%.

2.8 Rpz from the charge amplifier alone
---------------------------------------

The slow pole of the segmented Rf, read as the decay of the charge amplifier
output after a charge step (block deck), was 4.36 us at tt, which gives
Rpz = 363 kOhm. In the channel that value left a tail of 0.17% at tt
(pulse bench), against 0.005% with 370 kOhm (4.44 us). The coupling network
and the follower load the pole, so Rpz is set from the channel's own tail.
A sweep of Rpz from 363 to 380 kOhm (pulse bench, three corners) put the
least tail and undershoot at 370 kOhm.

2.9 Devices near triode behind good node levels
-----------------------------------------------

The CSA folding sink had 62 to 71 mV of Vds - Vdsat at the three corners and
the PMOS load 63 mV at ss_cold, while the node-voltage rows reported 0.48 to
1.05 V, because vcn and vcp set those drains and the rows judged the gain
node. The vcn replica was 2.5 um wide against the 5 um fingers of the
cascode, and the NMOS that sets vcp had only vcp across it, so it sat near
triode at 2.08 uA (1.23 uA at ss_cold). The vcn replica now has 5 um fingers
and 0.44 V below it, the PMOS cascodes and their replicas are low-Vt, which
lifts vcp so that its NMOS saturates at 10 uA, and Rcp gives 0.36 V. A
30-sample run at ss_cold then still gave 96 mV, because the bias current
varied by 3.5% (sigma), mostly from the PMOS mirror of the beta multiplier.
That mirror is now L = 8 um with its own diode for vbp, and the NMOS pair
and Rs are four times larger. The sigma fell to 1.2%.

2.10 vddi below vdd at the lowest supply
----------------------------------------

With vddi 0.1 V below vdd at ss_cold, vddi is 1.52 V, and the NMOS cascode
keeps only 43 mV of Vds - Vdsat while the gain node falls to 0.38 V (levels
bench with vddi_offset = -0.1). That vddi lies below the supply range of the
specification (1.62 V), so the allowed vddi is vdd - 0.1 V to vdd + 0.1 V
inside 1.62 V to 1.98 V, and the offset rows run where that range allows.

2.11 Supply read as charge
--------------------------

With M1's source on vdd and the detector returning to ground, a 1 mV step
on vdd gave a -35.6 mV output pulse at tt, 5.75 fC. M1 and its vref
replica, sources and n-wells, now sit on their own supply vddi. A 1 mV step
on vdd gives 0.021, 0.027 and 0.015 fC at tt, ss_cold and ff_hot, against
0.05 fC for the project row supply_step (supply bench). A step on vddi still
gives about 5.7 fC per mV, as expected for M1's own source, so vddi must be
quiet. Noise on vddi adds about 46 e- of ENC per nV/sqrt(Hz), and the noise
bench carries 2 nV/sqrt(Hz) on vddi.

2.12 Cascode squeezed at the low-supply crossings
-------------------------------------------------

The corner crossings (make crossings) left the CSA NMOS cascode and its
replica with 7 mV of Vds - Vdsat at ff_hot_lv (ff, 1.62 V, 85 C, RC low) and
50 mV at ss_cold_rc_low, and the beta-multiplier NMOS Mn2 with 26 mV. The
fold node is set by a resistor drop, which grows as 1/R with the
beta-multiplier current, while the gain node falls with the supply, so at
ss_cold_rc_low the fold node had a window of only 15 mV. The folding sink is
now three times wider (W = 675 um, L = 4 um) at a third of the current
density, on a gate diode of its own fed from vbp, and the NMOS cascodes run
at half their former density. Rcn is shorter, and the PMOS mirror of the
beta multiplier is three times wider to lower its Vsg. The least margin is
now 202, 132 and 212 mV at tt, ss_cold and ff_hot, 187 mV over 30 samples at
tt (signoff run), and at least 130 mV at all eight crossings (make
crossings). The wider sink raised the ENC at tt from 293 to 307 e- and the
ready time after power-up from 1.1 to 1.4 ms, and the dynamic range at tt is
1629, above the 1600 goal.

3. Shaper amplifiers
====================

3.1 Output current of the class-AB stage
----------------------------------------

The output PMOS (W = 20 um, L = 0.5 um) mirrored its W = 2 um reference by 7
instead of 10 at tt, a narrow-width effect that fingers did not remove (block
deck). The reference is now W = 5 um, L = 1 um with the output device at
L = 1 um, and the ratio holds within 3% over the corners.

3.2 Mirror flicker noise
------------------------

The NMOS mirror of the folded cascode at W/L = 2/1 gave 44 nV/sqrt(Hz) at
10 kHz per device, input-referred (block deck). A 3/6 mirror gives
5.5 nV/sqrt(Hz).

3.3 Flicker noise of a standard-threshold input pair
----------------------------------------------------

A standard-threshold nfet_01v8 input pair had 3.7 times the flicker noise of
the low-threshold pair (block deck), so the low-threshold pair was kept.

3.4 Av2 phase margin
--------------------

Raising the Av2 tail current from 12 to 20 uA cut its margin to 53.5 degrees
at ff_hot (block deck). The zero resistor in series with the Miller capacitor
went from about 4 to about 10 kOhm, which gives 72.5 degrees.

3.5 Stage-1 slew at ss_cold
---------------------------

The linearity bench gave 1.03% at ss_cold. At 80 fC the coupling network
drives up to about 45 uA into the virtual ground, and the stage-1 output must
fall at up to 15 V/us to carry it through C1. The folding sources of the
first cut carried only 5 uA more than the half tail at tt and sat 0.07 V
above their saturation voltage, so at ss_cold the fold current fell to
1 uA. The virtual ground rose by 60 mV for 150 ns and the stage-1 output
slewed at about 1.3 V/us (channel transient at ss_cold, 80 fC). Each folding
source now carries the whole half tail plus a fold of about half the tail
(30 uA in stage 1), the cascodes and the mirror keep their current densities,
and Rcasb gives 0.35 V across the sources. The INL is 0.017% at ss_cold
(linearity bench). The Av2 amplifier had the same starved fold (1.7 uA at
ss_cold) and got the same fix.

3.6 Stage-1 noise after the slew fix
------------------------------------

Doubling the current of the folding sources raised the stage-1 share of the
output noise from 5.6% to 6.3% (noise bench, tt), because the gm of the
sources grew faster than that of the input pair. The input pair is now
240 um wide at L = 1 um, with a higher gm/Id, and the share is 4.7%.

3.7 Av2 margin with a wider input pair
--------------------------------------

A 60 um Av2 input pair cut the Av2 margin to 60.7 degrees at ff_hot
(stab_av2 bench), with the same 1.3 pF Miller capacitor. The pair stays at
40 um, which gives 69.3 degrees.

3.8 Stage-1 mirror near triode
------------------------------

With the larger fold, the stage-1 mirror at W/L = 10/8 and 42 uA was 0.13 V
from triode at ff_hot. It is now 12/8, with 0.18 V of margin.

3.9 Slightly complex DDF poles
------------------------------

With R1*C1/(R2*C2) = 4*Av2 set from element values, an AC fit of the core
(ddf bench) gave a coincidence b1^2/(4*b2) of 0.919 at tt, because the
amplifier delay (an extra pole near 17 ns) adds to the loop. R1 is now six
units and R2 and Rfb one unit of one drawn segment, so that R1*C1/(R2*C2) = 6
and Av2 = 1.37. The fitted coincidence is 1.003, 0.981 and 1.020 at tt,
ss_cold and ff_hot (ddf bench, extracted core).

3.10 Gain above its row after centring
--------------------------------------

Cutting the output pole to centre the peaking time raised the gain to
6.62 mV/fC at tt (pulse bench, schematic), above the 6.6 of gain_tt. The
coupling capacitor went from 12 pF to 11 pF, and then to 11.75 pF once the
R unit was shortened for the extracted core, with Rpz following to keep
Rpz*Cc = 4.44 us. The gain is 6.08, 5.45 and 6.81 mV/fC at tt, ss_cold and
ff_hot (signoff run, extracted core).

3.11 Wiring capacitance of the drawn core
-----------------------------------------

The extracted core adds about 155 fF across C1 (the metal 4 over metal 3
above each unit) and 189 fF from v2 to ground, which moved the fitted DDF
time constant from 240 to 255 ns and the peaking time from 502 to 519 ns at
tt (ddf and pulse benches, extracted core). The unit segment was cut from
81.73 to 76.76 um and the output pole set to 211 ns (R3 = 21.05 kOhm), which
brings the peaking time to 495 ns at tt on the extracted core of the final
layout (signoff run).

3.12 Coupling in the first drawing
----------------------------------

The first drawing ran every net of the core as an m2 track in one channel,
0.6 um from its neighbours. Its extraction coupled the Av2 output to the
filtered stage-1 reference vreff by 2.8 fF, to the stage-1 output by 26 fF
and to the stage-1 fold node by 9.7 fF, and the Av2 amplifier's own nodes by
up to 71 fF. The Av2 output drives its loop with a gain near 1e8 at 10 Hz,
so the 2.8 fF into the high-impedance vreff formed a second path around the
opened node, and stab_av2 read a phase of +89 degrees at 10 Hz and a margin
of 422 degrees (extracted core, tt). With that capacitor removed by hand the
margin was 62 degrees. The measure now refuses a margin outside -180 to 180
degrees. The core was redrawn with each amplifier's nets inside its own
span, vss tracks on both sides of vreff and of each amplifier output, and a
vss track between in and v2. Those couplings are now below 0.2 fF, the area
fell from 99,305 to 78,373 um2, and the Av2 margin is 73.2, 81.0 and 65.8
degrees at tt, ss_cold and ff_hot (stab_av2 bench, extracted core). The
schematic gives 68.7 degrees at ff_hot, so the remaining drop comes from
the MIM overlap and wiring to ground that routing cannot remove.

4. Benches and measurement code
===============================

4.1 Loop bench read positive feedback as margin
-----------------------------------------------

The first double-injection code read a positive-feedback test loop as 214
degrees of margin. The stability benches now print nothing unless the real
part of the loop gain at 10 Hz is above one, and a test case covers it.

4.2 Cut-off number accepted
---------------------------

The wrdata reader accepted a number cut to "1", which still parsed, and a
linearity run then printed an INL of 31%. The reader now requires ngspice's
own number format, and a test covers it.

4.3 Rounding in a flat baseline
-------------------------------

On a flat record the baseline mean came out one rounding step below the
samples, so a pulse that never crosses the baseline gave 5e-16% of
undershoot. The mean is now taken about the first sample of the window.

4.4 Deck variables
------------------

Four decks failed on their first run. ngspice read `lin_$charge.dat` as the
variable `charge.dat`, and expanded no `{parameter}` inside `.control`. The
linearity deck now writes `lin_{$charge}.dat`, and the power and levels
decks take the supply and the step from vectors. In the startup deck a
`save` given inside `.control` did not outlive the `reset` between the two
ramps, so the second run wrote the last operating-point current as a
constant and its start-up time read 0. The deck now saves from the netlist.

4.5 A supply impedance inside the Av2 loop
------------------------------------------

With every bench feeding vdd through 1 Ohm, the stab_av2 bench read a loop
gain of the wrong sign at 10 Hz and printed no margin (schematic, tt).
The Av2 output holds its level with a loop gain near 1e8, so the supply drop
of its own current closes a second loop through vdd of comparable size,
which the single injection point does not open. With 0.1 Ohm the second loop
is negligible and the margin reads 75 degrees. The benches now feed each
supply through 0.1 Ohm and 1 nH of package and bond wire.

4.6 Resistor temperature in .noise
----------------------------------

In this ngspice, a resistor's instance parameter temp=X sets its noise
temperature to 300.15 + X K, not X degrees Celsius, while dtemp behaves as
documented. The vddi noise source of the noise bench is therefore set from
the corner temperature by an alter of its resistance.

4.7 A string test in an ngspice if
----------------------------------

The first supply deck chose between its vdd and vddi sines with
`if $supply eq vddi`. ngspice took both words as vectors, the node voltages
of vdd and vddi, so the test compared two voltages and only happened to give
the right branch. The deck now runs the two AC sweeps one after the other.

4.8 The Av3 loop inside the DDF loop
------------------------------------

In ddf3, the loop bench first broke Av3 at its output, which also opens the
DDF loop through R1b and the loop through Cx. The loop gain read -4.9e5 at
10 Hz and the post refused it (schematic, tt). With the break at the Av3
feedback input a3fb alone, the Cx loop (out, Cx, v2, Av2, R3, Av3) stayed
closed round the follower and the phase climbed 270 degrees. The Av3 runs
now open the stage-1 and Av2 outputs for AC (1 MH in series, 1 F to
ground), so Av3 sees R1b and Cx as loads only. The DDF loop with Cx is
measured on its own at the Av2 output (row ddf3_loop_phase_margin).

4.9 Handover tails of a complementary input
-------------------------------------------

The margins bench first judged the tails of the two input pairs of Av2 and
Av3, which leave saturation by design as their pair runs out of common-mode
range (-115 mV for the Av3 PMOS tail at rest, schematic, tt). Devices from a
tail net (tailn, tailp) to a rail are now left out, with a test, and the pair
devices themselves stay judged.

4.10 Noise groups after R2 was split
------------------------------------

Once R2 became R2a and R2b, the noise bench refused every schematic run
("the core holds schematic devices and renumbered ones"), because the core
part r2 matched the instance name xr2 alone, so the two new resistors read as
extracted devices. The part now matches xr2, xr2a and xr2b, with a test that
still leaves xr2c out.

5. Stretch goal on the shaper noise share
=========================================

The shaper carries 12.0% to 13.1% of the output noise power (noise bench,
three corners), against the 10% goal. At tt the stage-1 amplifier gives 4.7%,
R1 2.0%, the vref filter 2.4%, and Rfb with Rg, the Av2 amplifier, R2 and R3
about 1% or less each. A vref filter of 4 MOhm in place of 1 MOhm was tried
(noise bench, three corners). It lowered the share only to 12.0% at tt and
12.6% at ss_cold, because most of the filter noise lies below its corner,
where the channel passes vref to the output with a gain of 1.6. It also
raised the tail at tt from 0.005% to 0.046%, so the 1 MOhm filter was kept.

After the core was re-centred and the coupling capacitor fell to 11.75 pF,
the share rose to 12.4%, 13.4% and 11.6% at tt, ss_cold and ff_hot (signoff
run, extracted core), because a smaller charge gain weighs the shaper more.
With the wider folding sink of Section 2.12 the charge amplifier makes more
noise, and the share is 11.2%, 12.5% and 10.3% (signoff run, extracted
core). One more attempt was made before the core was frozen: the vref
filter capacitor doubled to 20 pF (noise and pulse benches, tt, schematic
core, Cc 11 pF). The share fell from 13.8% to 12.5%, still above 10%, and
the tail at tt rose from 0.0009% to 0.023% of peak and the undershoot from 0
to 0.025%, so binding rows lost margin and the 10 pF filter was kept.

6. Behavioural model
====================

6.1 Charge gain taken as a number
---------------------------------

The first model took the charge gain Ac as the low-frequency ratio of the
detector and test-current responses, as Section II of "Shaper Design in CMOS
for High Dynamic Range" assumes a charge amplifier that rises in a small part
of the peaking time. At ss_cold its 40 fC peak came out 6.7% above the
transistors (232.6 mV against 218.0 mV, model bench deck at ss_cold, core
extracted). The ratio falls by 11% between 1 kHz and 500 kHz, with 14 degrees
of lag, because the charge amplifier and the follower driving Cc through Rx
rise in about 70 ns at that corner. Taking Ac at one frequency moved the error
between +6.7% and -5.4% with the frequency chosen. The model now fits
Ac/(1 + s tau) to the ratio from 20 kHz to 3 MHz (4% rms), and the error is
0.26% at ss_cold (model bench). The project row charge_amplifier_rise holds
the time constant under 100 ns, because the shaper equations stand only while
it stays small.

6.2 Shaper amplifier noise in three terms
-----------------------------------------

The noise of the shaper amplifiers, Rfb, Rg, the vref filter and R3, referred
to the shaper input, fitted P + F f + W f^2 only to 37% rms (model bench deck
at ss_cold), because the vref filter passes its noise flat up to its 16 kHz
corner and the stage-1 pair adds its own flicker noise. That group is now
kept as its simulated density and carried through the model's shaper
transfer. The front end, whose densities the ENC equations use, fits to 12%
to 14% rms from 10 kHz to 2 MHz.

6.3 Noise plot names after several analyses
-------------------------------------------

The model deck runs two AC analyses before its two noise runs, and
`setplot noise1` then named no plot, so the first noise file held the
integrated totals and not the spectrum. The plots are numbered on from the
earlier analyses. The deck now selects the spectrum with `setplot previous`
right after each noise run, and the model reads each file by its vector
names, so a wrong plot stops it.

6.4 A fault that the model follows
----------------------------------

Rx drawn one decade long (20 kOhm) was planned as the fault of the model, to
be caught on model_peak. Once the model took the rise time of the charge
gain from the block runs, it followed the slip, and its peak stayed within
0.18% to 0.32% of the transistors (model bench on a patched copy, three
corners), while both lost 18% of their peak. The fault is caught by the row
charge_amplifier_rise instead, whose time constant moves from 41 to 69 ns to
195 to 319 ns.


6.5 The follower behind the output pole
---------------------------------------

On the redrawn core the model took the output pole from the Av2 output to
the channel output as one pole, which lumped Av3 into it (261 ns at tt), and
its 40 fC peak came out 3.16% under the transistors (model bench, extracted
core). The model now reads R3C3 from the Av2 output to v3 and Av3 from v3 to
the output, each as a pole (232 ns and 29 ns at tt), and the error is 0.21%.

7. Output buffer and third-order mode
=====================================

7.1 A PMOS input pair cannot reach vref at ss_cold
--------------------------------------------------

A pfet_01v8_lvt of W = 60 um, L = 1 um needs 0.705 V of Vsg for 10 uA at
ss_cold (0.50 V at tt, 0.31 V at ff_hot), and an nfet_01v8_lvt 0.52 V of Vgs
(block deck). With vref at 1.133 V on 1.62 V, a PMOS pair alone stops near
0.82 V and the NMOS pair of the core near 0.67 V, while the output swings
from vref down to about 0.48 V in ddf3. Av2 and Av3 therefore take an NMOS
and a PMOS pair side by side.

7.2 The Av2 amplifier as output buffer
--------------------------------------

A copy of the Av2 amplifier as Av3 carried 51% of the output noise power and
put the ENC at 426 e- (noise bench, schematic, tt), because a buffer after
the shaper passes its own wideband and flicker noise unfiltered.

7.3 Three cuts of Av3
---------------------

The first wide-range cut (a Miller follower with Cc of 6 pF, about 60 uA)
gave 10.3% of the output noise power at tt and 12.3% at ff_hot, and its
folding cascode went into triode at 80 fC in ddf3 (-3 mV, schematic). The
second (Cc of 18 pF and 20 pF at its output) met the noise but slewed at
ss_cold, where its tail current halves: the default peaking time there rose
to 723 ns and the ddf3 INL to 1.4%. The integrated noise of a follower is
about n*kT/C at its high-impedance nodes whatever its gm, so the third cut is
a single-stage follower, two simple OTAs of opposite input type on one
output, whose only high-impedance node carries 7.3 pF (ten MIM units). It
gives 2.5%, 2.2% and 2.7% for Av3, the switches and the Cx path together
(signoff run, extracted core), and every core device keeps 104 mV or more.

7.4 Third-order poles with the amplifier delays in the loop
-----------------------------------------------------------

With R2 shared by both modes, the third-order spreads could not both reach
the window: lowering R3a moved b1^2/(3 b2) from 0.917 to 1.002 and
b2^2/(3 b1 b3) from 0.983 to 0.933 (ddf bench, schematic, tt), and at the
balance point the corners fell to 0.937 (ss_cold) and 0.929 (ff_hot). The
R2 that holds the two default poles together is about 12% too long for three
coincident poles once the amplifier delays sit in the loop. R2 is now R2a and
R2b in series, and R2b is shorted in ddf3 by a transmission gate like the R3
bypass. The spreads are then 1.022/0.986, 1.000/1.029 and 1.042/0.957 at tt,
ss_cold and ff_hot (signoff run, extracted core).

7.5 The output pole behind a follower below unity gain
------------------------------------------------------

The ddf bench refused the output pole at ss_cold, because the single-stage
Av3 passes 0.989 at low frequency and the measurement asked for one within
1%. It now reads the follower's gain and the pole's time constant apart and
refuses a gain outside 0.95 to 1.01.

7.6 Stage-1 folding sources at ss_cold
--------------------------------------

On the 80 fC transient the stage-1 folding source kept 81 mV at ss_cold
(margins bench, schematic), because its drop is set by Rcasb at a bias current
that halves there. Rcasb went from 70 to 90 kOhm, which left the cascode 98 mV
at ff_hot, and then to 87 kOhm: 104.8 mV at ss_cold and 118.6 mV at ff_hot
(signoff run, extracted core).

7.7 The wide-range Av2 and the default poles at ss_cold
-------------------------------------------------------

The wide-range Av2 is slower at ss_cold, and the default DDF coincidence fell
to 0.934 there (ddf bench, extracted core). R2 was cut 3% below the unit, and
the coincidence is 1.003, 0.961 and 1.035 at tt, ss_cold and ff_hot.

7.8 MIM overlap counted twice by the extraction
-----------------------------------------------

One 18.9 um MIM unit drawn alone and extracted as signoff does carries
32.2 fF between its plates beside the device (4.4% of the kit model's
0.727 pF, which already holds it); the same m3 and m4 shapes without the MIM
layer give 31.3 fF. On the core that is 129 fF on C1, 97 fF on C2, 32 fF on
Cx, 386 fF on C3 and 322 fF on the Av3 output. scripts/mim_corrected.py
takes the overlap off a run's extracted netlist and runs the bench again;
the core is centred on that (494.2 ns default, 494.9 ns ddf3 at tt), and the
raw extraction, on which signoff judges the centring rows, read 514.7 and
513.8 ns. Those figures and the 'tool:' rows that listed them belong to the
core before Av3 was rebuilt. The correction is now a make step (Section 7.15).

7.9 Av3 currents from the channel bias
--------------------------------------

The vbp current falls to 0.6 of typical at ss_cold and rises to 1.64 at
ff_hot, while the gm/Id of the weakly inverted input pairs moves only by
1.14 and 0.89. A first folded cascode with its tail and sources on vbp gave
200 to 560 uS of gm over the corners and the swing (Av3 block deck: the
follower alone on ibas_bias, v3 swept by DC from vref to vref - 0.8 V,
schematic). A beta multiplier of two nfet_01v8_lvt devices (current near
kT/q over R) still gave 226 to 459 uS. Av3 now has a reference of its own,
an nfet_01v8 diode against an nfet_01v8_lvt device of 0.7 its width, whose
current is 0.91 of typical at ss_cold and 1.12 at ff_hot, so the gm stays
within 596 to 705 uS (1.18:1) over the corners and the swing.

7.10 Switch bias noise through the PMOS pair
--------------------------------------------

With the current switch on the PMOS tail, vsw came from 4 uA into a
190 kOhm resistor, and its noise reached v3 through the gate-to-body
capacitance of the PMOS pair, whose bodies sit on tailp. Av3 then carried
5.5% of the output noise power at tt (noise bench, schematic), 2.5% of it
from the vsw branch. At ss_cold the switch also squeezed the PMOS tail
source to 0.11 V at the baseline (block deck). The switch now steers the
NMOS tail and is off at the baseline, where the noise bench runs, and the
PMOS tail is a mirror of the switch current.

7.11 Slewing on the 80 fC edge in ddf3
--------------------------------------

On the 80 fC pulse in ddf3, the output falls at up to 2.4 V/us at tt and 3.5
V/us at ff_hot (a pulse deck not kept in the project, schematic), so it must sink about 31 uA
and 41 uA into Co and the 2 pF load. With the folding sources at 0.7 of the
tail, the output cascode Mcasp2 lost its current on that edge and the NMOS
input device left saturation: -113 mV of Vds - Vdsat at tt and -181 mV at
ff_hot (margins bench, schematic). The sources now carry the half tail plus
20 uA. The PMOS pair current is taken off the folding sinks by Mpsink1 and
Mpsink2, which carry current only below vsw, so Msink need not be sized for
both halves of the swing. The least margin is now 103 mV (ff_hot, ddf3), and
the output follows v3 to within 0.07% between the 10 fC and 80 fC peaks at
every corner. The larger source current raises the noise of the folding
devices. Co therefore grew from ten to fifteen MIM units, which holds Av3 at
2.60% to 2.74% of the output noise power and its delay in the ddf3 loop near
the old one (extra pole 28.8 ns at tt against 30.7 ns, ddf bench,
schematic).

7.12 A simple-OTA follower with cascoded mirrors
------------------------------------------------

Two simple OTAs with cascoded mirrors and the same current switch slew with
the whole tail, but their gain is the intrinsic gain of the input device at
the output. It came out at 57 to 200 (L = 3 um) and 60 to 390 with a
self-cascoded input device (Av3 block deck, schematic), against the 200 that
holds the follower within 0.5% of one. The folded cascode was kept.

7.13 Av3 input load and the shaper centring
-------------------------------------------

The new Av3 loads v3 with about 0.4 pF less at the baseline than the old
one. The output pole R3*C3 fell from 238 ns to 229 ns at tt (ddf bench, schematic),
the default peaking time from 485.7 ns to 473.5 ns, and the ddf3 peaking
ratio rose from 0.997 to 1.033 at tt (modes bench, schematic, 2 pF), above
the 1.03 of peaking_ratio_ddf3. The third-order spreads moved to 1.047,
1.042 and 1.043 (spread_low) and 0.974, 0.989 and 0.925 (spread_high) at tt,
ss_cold and ff_hot, from 1.030, 1.011, 1.048 and 0.979, 1.019, 0.945. A
0.43 pF capacitor at the Av3 input restored the pole (240 ns) and the spreads
but lengthened the ddf3 peaking time to 499 ns, so the ratio stayed at 1.033,
and it was not kept. On a scratch copy of the core, R3b of 19.5 um in place
of 16.9 um gave ratios of 1.017, 0.997 and 0.987. The R3 split and R2 are
left to the centring of the core.

The NMOS pair loads v3 with more capacitance once the switch holds its tail
below vsw, so the default-mode INL rose from 0.07% to 0.27% at tt (0.32% at ff_hot,
linearity bench, schematic). Half the pair area gave 0.10% at tt. The area
was kept for the offset spread, since the row allows 1%.

7.14 An m1 notch at a gate drop
-------------------------------

The first drawing of the folded cascode Av3 failed m1.2 in KLayout and
met1.2 in Magic at the gate of Msteer (signoff run --only drc,lvs). Its gate
drop had landed in the 0.4 um gap between two contact pads of the
generator, and the via pad of the drop reached 0.12 um further from the
diffusion than the m1 gate strap. That left a notch 0.08 um wide between
the via pad and the next contact pad. The gate strap of every MOS is now as
tall as the via pad and covers the contact pads, so its edge is straight
wherever the drop lands, and it keeps 0.19 um from the source and drain
columns. Both decks are clean on the core (signoff run signoff/ibas_core.toml).

7.15 The corrected extraction as the signed-off netlist
------------------------------------------------------

Correcting single runs left every row judged on the raw extraction, and five
compensation and Cbat units kept their double count. `make extraction` now
runs `signoff extract`, draws each MIM size of the core alone
(scripts/mim_unit.tcl) and takes the overlap that Magic gives that unit off
the capacitance between the plates of every device of its size
(scripts/mim_corrected.py). The overlap is 4.35% to 4.44% of the kit model
for the five drawn sizes (18 um to 30 um), 32.12 fF on the 18.9 um unit. Both
configurations name the result as the core's `extracted` netlist, so every
row and the core's phase margin are judged on it. A planted fault that
rewires the layout alone can then no longer reach a simulation, because
`signoff extract` refuses a layout that does not match its schematic, so the
Cx driver fault is planted in the schematic and the layout alike.

8. Second peaking time
======================

Figures in this section come from `signoff sim` on the schematic core. Those
marked "design run" come from the same benches on copies of the core with
changed sections, or with a switch replaced by an ideal one (a behavioural
conductance of 1 S when closed), which were run while designing and are not
kept in the project.

8.1 R2 of the third order at 1 us
---------------------------------

The first cut kept R2b shorted in both ddf3 modes and took a short section
out of R2a for ddf3 with tlong. Its fit asked for R2 = 70.8 kOhm against
75.4 kOhm in tlong, more than tlong's R2 less R2b (70.2 kOhm), so that section
would have had a negative value (design run, tt). At 1 us the amplifier
delays count half as much, and the R2 that gives three coincident poles comes
within 2% of the one that gives two. R2b is now shorted only in the 500 ns
ddf3 mode, by a pair of gates driven from ddf3 and from tlong low, and the
1.1 kOhm R2d only in ddf3 with tlong.

8.2 Switch on-resistance over the swing at ss_cold
--------------------------------------------------

With one 10/20 um gate across each tlong section, the 500 ns default mode
peaked 2.4% later than with ideal shorts at ss_cold and 1.0% later at tt, and
the ratio of the 1 us to the 500 ns peaking time moved by -1.4% at ss_cold
against +0.1% at tt (design run, 40 fC). On the way down from vref the R2 and
R3 nodes pass the middle of the supply, where at 1.62 V and -40 C neither
device of a low-threshold gate is well on: that gate measures 1.1 kOhm at
0.9 V at ss_cold against 0.35 kOhm at vref at tt (block deck). Each section
is now switched in by one 20/40 um unit and shorted by two in parallel, so
each path takes about the same share of its string in its own mode, and the
ddf3 shorts of R2 and R3 are gates of two units. The ratio shift that the
on-resistance makes then spans -0.22% to -0.14% in the default order and
-0.12% to -0.05% in the third order over the three corners at 8 fC and 80 fC
(switches bench).

8.3 Channel capacitance of closed gates inside a string
-------------------------------------------------------

The channel of a closed 20/40 um gate adds about 0.15 pF to its nodes. A pair
of gates in the middle of R2, one of them closed in tlong, made the 1 us
peaking time 1.0% longer at tt, and the effect moved with the corner (design
run). Gates that close alone now sit where their capacitance loads a driven
node or lies close to one.

8.4 Switch capacitance on the Av2 output
----------------------------------------

With the R3d pair at the Av2 output the Av2 loop kept 50.0 degrees at ff_hot
in ddf3 with tlong and 60.8 degrees in the 500 ns ddf3 mode, against 67.9
degrees before the sections and 67.6 degrees with ideal R3 switches (design
run). Moving the switches behind R3a alone put the closed short of the tlong
section on C3 in the 500 ns ddf3 mode and made its peaking time 2.4% longer,
which would have taken its ratio to the default mode out of its window. R3a
now comes first, then the tlong section, then R3d with its pair next to C3,
whose gates close together only in ddf3 with tlong. The Av2 loop keeps 61.1
to 64.2 degrees at ff_hot in the four modes.

8.5 Third-order fit at ss_cold in ddf3 with tlong
-------------------------------------------------

The third-order fit of ddf3 with tlong misses the response by 1.04% at
ss_cold, against its gate of 1%, so neither spread is printed there. The
residual has the same shape in every mode (-0.8% at 1 kHz, +1% near 30 kHz),
and at 1 us the top of the band adds -1.0% at 1 MHz. A band of 0.5 kHz to
0.5 MHz, scaled with the peaking time, gave a larger residual and moved
b2^2/(3 b1 b3) by 0.1 (design run). The item is open.

8.6 Tail at 5 us in the 1 us modes
----------------------------------

After an 80 fC charge the 1 us modes lie 0.88% from the baseline at 5 us at
tt, 3.8% and 4.0% at ss_cold and 0.26% at ff_hot (pulse bench). Three
coincident poles of the 1 us mode leave about 0.8% at 5 us, and the RC corner
stretches them at ss_cold. At 10 us every corner is within 0.11%.

8.7 Noise shares of the schematic core
--------------------------------------

The noise bench refused the schematic core with "the core holds schematic
devices and renumbered ones", because its part names knew R2 as one resistor
XR2 and the core now holds R2a and R2b. The names now cover the R2, R3 and R1
sections and the switches of the core.

8.8 Peaking ratio of the third order at ff_hot
----------------------------------------------

With ddf3 with tlong centred at 984 ns at tt, its ratio to the 500 ns ddf3
mode is 2.053 at ff_hot with 2 pF and 2.068 with 1 pF, against 1.95 to 2.05,
while ss_cold with 5 pF reads 1.962 (modes bench, 40 fC). The 500 ns ddf3
mode peaks earlier than the default mode at ff_hot (0.983 to 0.998 of it),
and the ratios of the third order span 5.3% over corners and loads, more than
the window. Centring lower is barred by the 1 us window at tt, because the
500 ns ddf3 mode peaks at 483.5 ns there and 980 ns asks for a ratio of 2.027.
The item is open.

8.9 Loop margins of the 500 ns modes at ff_hot
----------------------------------------------

At ff_hot the stage-1 loop keeps 75.0 degrees in the default mode and 66.3
degrees in the 500 ns ddf3 mode, against 83.7 degrees before the sections,
and the Av2 loop 62.0 and 61.1 degrees against 67.9 degrees (stab_stage1,
stab_av2). The 1 us modes keep 80.2 and 81.5 degrees (stage 1) and 63.4 and
64.2 degrees (Av2). The gates of the R2 shorts sit on the stage-1 output, and
the shorts of the R3 tlong section 2.5 kOhm behind the Av2 output, so their
channel capacitance is the likely cause. A fixed section of R2 ahead of its
switches, as R3a is for R3, has not been tried. The item is open.

8.10 Floating fingers in the section shorts
-------------------------------------------

The first drawing of the tlong sections failed LVS with 51 nfet_01v8_lvt
devices in the layout against 31 in the schematic, parallel ones merged
(signoff extract, drawn core). Below l = 0.26 um the kit's MOS generator puts
the gate contacts of a multi-finger device on alternate sides of the
diffusion, and the script joined the gate on one side only. Every second
finger of the 0.15 um nfets in the 20/40 um shorts therefore had a floating
gate. Each such device now has a second gate strap on the far side, joined to
the first by an m1 bar left of the diffusion, and LVS matches 226 devices
(signoff run --only drc,lvs).

8.11 Finger pitch of interleaved gates
--------------------------------------

The same devices then failed m1.2 in KLayout (15 places) and met1.2 in Magic
at their source vias (signoff run --only drc,lvs). The script placed the vias
at the generator's usual finger pitch of l + 0.29 um, but with interleaved
gate contacts the generator spaces the fingers at l + 0.33 um (0.48 um at
l = 0.15 um, read back from the written cells). The via pads of the outer
fingers sat 0.08 um off their columns and 0.125 um from the next column. The
script now takes the generator's pitch in both cases, and both decks are
clean on the core (signoff run signoff/ibas_core.toml).

8.12 Av2 margin on the extracted core with the switches
--------------------------------------------------------

On the corrected extraction with the tlong sections drawn, the DDF loop
opened at the Av2 output kept 58.5 degrees at ff_hot in the default mode,
58.6 in ddf3, 58.8 in tlong and 59.6 in ddf3 with tlong (signoff run), under
the 60 of av2_phase_margin. The gates of the R2 shorts load the stage-1
output and the drawn switch rows add wiring on both amplifier outputs. The
zero resistor Rz of the Av2 amplifier was swept on the extraction at ff_hot
(stab_av2): 5, 9, 12, 14, 16, 20 and 28 um gave 38.2, 51.5, 57.9, 60.2, 60.9,
58.5 and 46.6 degrees. Rz is now 16 um (about 8 kOhm), which gives 60.9
degrees at ff_hot in the default mode and 61.8 in ddf3 with tlong (signoff
sim on the corrected extraction). The margin is thin. Moving R2a ahead of the
R2 shorts, so their capacitance sits behind it, is the next repair.

8.13 Av3 folding source on the 80 fC edge of the extracted core
---------------------------------------------------------------

On the corrected extraction the Av3 folding source Msrc keeps only 49 mV of
Vds - Vdsat at ss_cold on the 80 fC transient in ddf3, and 73 mV in ddf3 with
tlong (margins bench, signoff run), against 113 mV on the schematic. The
fold node moves further on the fast third-order edge with the drawn wiring.
The rows least_core_vds_margin_ddf3 and least_core_vds_margin_ddf3_tlong are
listed in signoff/pending. A larger source current or a lower cascode bias
in Av3 is the repair, and it moves the Av3 centring.

8.14 Third-order spreads over the corners
-----------------------------------------

With the rebuilt Av3 and the switch loads the spread b2^2/(3 b1 b3) of ddf3
runs from 0.952 at ff_hot to 1.070 at ss_cold on the corrected extraction
(ddf bench), wider than the 0.95 to 1.05 window, so re-centring at tt alone
cannot hold both ends. In ddf3 with tlong the third-order fit at ss_cold
misses its 1% residual (1.29%), so neither spread is printed there. Both are
listed in signoff/pending. The ratio of ddf3 with tlong to ddf3 reaches 2.08
at ff_hot with 1 pF, because the 500 ns third order peaks early there. The
1 us third order was re-centred on the extraction from 960 ns to 981 ns at
tt by moving 1.5 kOhm from R3d to R3a, which leaves R3 of the other three
modes as it was, and by a whole-unit R1b trim.

8.15 A planted fault that errs instead of failing
-------------------------------------------------

The fault cx_driver_swapped was aimed at pole_spread_low_ddf3. In the copy
with the fault the ddf bench at ss_cold refused its own third-order fit
(1.72% residual in the fit band), so that corner gave no value and signoff
counted an error, not a catch (CI run of f2a6535, faults check). The fault
now aims at peaking_time_centre_ddf3, a row of the pulse bench at tt that
reads 514.8 ns with the fault and 495.0 ns without (signoff sim of the
pulse bench on the corrected extraction, with and without the patch).

8.16 Sign-off time of the 2 ns step
-----------------------------------

A 2 ns print step in `tran 2n 14u` also capped ngspice's time step at 2 ns,
so every transient bench stepped 2 ns through its idle stretches, and every
`op` written before a `tran` solved the operating point twice (about 2,000
gmin-stepping iterations each on the extracted channel). The whole CI took
3,705 s on 8 cores. The benches now cap the step at 10 ns, the pulse
measurement refines the peak with a parabola through the lowest sample and
its neighbours, the transient benches use the KLU solver, and the repeated
`op` lines are gone. The pulse bench at tt went from 142 s to 29 s for one
mode with the same figures within 0.02% in gain and 0.7 ns in peaking time
(the same run folder simulated both ways and read by measure.pulse).

8.17 Av3 cascodes at the handover below vsw
-------------------------------------------

The Av3 folding sources kept 48 mV (Msrc1) and 61 mV (Msrc2) of Vds - Vdsat
at ss_cold in ddf3 on the corrected extraction, and the folding sink Msink2
kept 99.7 mV at ff_hot in ddf3 and 89.7 mV in ddf3 with tlong (margins
bench, signoff run of 82d9728). A probe of the same deck at ss_cold showed
two causes. Below vsw the NMOS pair carries nothing, so each cascode takes
the whole Msrc current, 2.5 times its resting current, and the fold nodes
rise by about 55 mV while the mirror node and the sink currents rise with
them. On the fast ddf3 edge tailn also collapses to 41 mV as Msw takes the
tail, which dips nref by 8 mV, and with the fold nodes kicking the Mcasp
gates vcp rose 70 mV at its 250 kOhm. Holding vcp with an ideal 100 pF gave
45 mV back, holding nref 40 mV and holding vsw 27 mV.

A 3 pF pfet_01v8 capacitor now holds vcp to vdd and a 3 pF nfet_01v8
capacitor holds vcn to vss, Rcp went from 3 x 75 to 3 x 86.2 um, which lowers
vcp by about 50 mV, and Rcn went from 2 x 77.5 to 2 x 84 um, which raises vcn
by about 25 mV. On the corrected extraction the least Av3 margin is now
113 mV (Msrc1) at ss_cold in ddf3 and 111 mV (Msink2) at ff_hot in ddf3 with
tlong, while Mcasp2 keeps 140 mV and Mcasn2 122 mV (margins bench at ss_cold
and ff_hot).

8.18 Floating PMOS tail of Av3
------------------------------

At the baseline the Av3 input sits above vsw, Msw carries no current, and
the PMOS pair's tail node tailp was held by nothing. The operating point put
it at 1.137 V, and a pulse that took the output below vsw left it at 1.210 V
for tens of microseconds (tran of the modes deck at tt with every node
saved at 34.9 us, with and without an earlier pulse). The handover to the
PMOS pair then started from a different charge, and the 40 fC pulse of ddf3
with tlong peaked 45 ns later after an earlier pulse than from the operating
point (1025 ns in the modes bench, 982 ns in the pulse bench, the same
amplitude within 0.1%). The two benches disagreed on peaking_ratio_ddf3_tlong
for that reason. Mkeep, a 0.1 uA source from pref, now holds tailp, and both
benches read 1021 ns at tt (signoff sim of pulse and modes, corrected
extraction).

8.19 Av2 delay over the corners
-------------------------------

The third-order spread b2^2/(3 b1 b3) read 0.952 at ff_hot, 1.010 at tt and
1.070 at ss_cold (ddf bench, corrected extraction), and the Av2 stage moved
most with the corner. Its group delay from v2 to the Av2 output at 100 kHz
was 1.2 ns at ff_hot, 3.9 ns at tt and 14.1 ns at ss_cold in ddf3, taken from
the ddf.dat of the same runs. The tails hung on the global vbn and vbp,
whose current falls to about half at ss_cold, and at the baseline the PMOS
pair has so little headroom that its tail carries almost nothing there.

The amplifier now takes every current from a reference of its own, a copy
of the Av3 reference (Mref1 to Mref4, Rref of 24 kOhm, Msu), with the NMOS
tail, the PMOS tail, the folding sources and the two bias sinks resized to
it. The NMOS pair gm then holds within 5% over the three corners (block
operating point in the ddf deck, schematic core). The delay reads 3.9 ns at
ff_hot, 3.9 ns at tt and 7.7 ns at ss_cold, and the spread 0.956, 1.011 and
1.043 (ddf bench, corrected extraction), so no resistor was re-centred. The
fit of ddf3 with tlong now meets its 1% residual at ss_cold (0.99%) and
gives 1.026 there. The rest of the ss_cold delay is the PMOS pair, which is
off at the baseline at that corner only.

A faster Av2 does not close the spread further. On the corrected extraction
with the schematic Av2 in place of its extracted devices, tails 1.5 times
larger brought the ss_cold delay to 3.5 ns and the spread to 1.030, but moved
ff_hot by less than 0.003 and put b1^2/(3 b2) at ss_cold to 1.054, outside
its window. The Av2 delay at ff_hot is no longer what holds that corner low.
The Av2 loop keeps 63.2 degrees at ff_hot in the default mode (stab_av2,
corrected extraction), against 60.9 degrees before.

8.20 Av2 noise share with its own reference
-------------------------------------------

With the reference of Section 8.19 the Av2 share of the output noise rose
from 0.610% to 0.628% at tt in the default mode and from 0.587% to 0.604% in
ddf3 (noise bench on the schematic core), while enc_e fell from 302.13 to
301.99 e- rms. The 3% rise comes mostly from the folding sources, now
63 um wide at the same current (0.080% against 0.078% each), and from
Mref1 (0.016%), whose noise the NMOS tail mirrors seven times. A reference
of twice the current (Mref1 24 um, Rref 23.5 um) cut Mref1 to 0.009% but
raised the folding sources to 0.083% and 0.086%, for 0.633% in all, so it
was not kept. A lower folding-source current or a longer Msrc is the next
repair. No row limits the Av2 share alone, and the ENC is unchanged.

8.21 Re-centring of both third orders
-------------------------------------

With the keeper of Section 8.18 and the Av2 reference of Section 8.19 the
ddf3 spread b2^2/(3 b1 b3) read 0.945, 0.986 and 1.025 at ff_hot, tt and
ss_cold, and ddf3 with tlong peaked at 1021 ns at tt, a ratio of 2.055 to
the 500 ns third order (ddf bench at three corners, pulse and modes benches
at tt, corrected extraction). 1 kOhm moved from R3b to R3d raised the ddf3
spread by 0.029 at every corner and lowered b1^2/(3 b2) by 0.04, so half of
it was kept (R3d 22.95 um, R3b 15.86 um), which gave 0.960, 1.000 and 1.040.
The 1 us third order was then shortened by 3% in all three time constants
of its own. R1b19 went to 33.5 um, and 2.2 kOhm of R2a and 0.9 kOhm of R3a
moved into R2d and R3d, which the other three modes carry beside R2a and
R3a. That gave 992 ns at tt, ratios of 1.995 (1 pF) and 1.976 (5 pF), and
spreads between 0.990 and 1.017 at the three corners, while the default
mode moved from 496.5 ns to 497.2 ns and ddf3 read 499.9 ns (the same
benches).


8.22 Operating point of ddf3 at ss_cold with KLU
------------------------------------------------

After the Av2 reference was added, the operating point of the modes deck in
ddf3 at ss_cold failed with KLU through dynamic gmin, true gmin and source
stepping, and ngspice fell back to a transient operating point. That left
the 4 MOhm filtered cascode biases of the charge amplifier 0.21 V off their
sources (vcpf 0.845 V against vcp 0.635 V), and the output started 0.26 V
below its baseline and still drifted at 80 us, which measure.modes refused
(signoff run of the re-centred core, peaking_ratio_ddf3_tlong). The sparse
solver, or KLU with 1 TOhm from every node to ground (rshunt), finishes in
gmin stepping with the filters settled. The transient benches now use the
second, which moved the figures of the tt pulse bench by 0.7 ns and 0.004%
at most.
