=====================
IBAS design review
=====================

1. Scope
========

The plan of the channel (blocks, first-cut values, levels and budgets) was
reviewed by reading it against the specification, before design work. Every
finding below was worked as a concrete case, and each has a fix in the plan or
the netlists and a bench or test that shows it. The figures quoted with the
findings are hand calculations from the kit's model files. The figures measured
on the schematic are in the README and in doc/levels.rst, each with its run.

The Covered-by column names the bench and the run that shows each fix. "signoff
run" is `signoff run signoff/ibas.toml` (make test) at tt, ss_cold and ff_hot,
with the shaper core extracted from its layout, and "core run" is `signoff run
signoff/ibas_core.toml`. Both run in CI. "make crossings" is a design aid whose
results are kept in doc/crossings.rst.

2. Findings of the first review
===============================

The table below lists each finding, its failing case, its severity, the fix
and the bench that covers it.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
R1     Rf body capacitance (0.35 pF) moves the CSA   serious   Rf drawn and simulated as ten segments, Rpz   signoff run: pulse bench, rows tail and
       slow pole from 4.0 us to about 3.3 us, so a             set from the segmented slow pole in the       undershoot
       lumped Rpz leaves 2% undershoot and a 1.4%              channel
       tail at 5 us
R2     Av2 noise reaches the output through a        serious   Third pole moved to an output R3*C3 = tau     signoff run: noise bench, per-block shares, row
       high-pass that tends to one, 150 e- added at            after the Av2 stage and outside the DDF loop  enc
       20 MHz
R3     A 41.7 kOhm Rx at the CSA output adds 87 e-   serious   Rx is no longer a pole, 2 kOhm remains        signoff run: noise bench, share of ibas_pz
R4     Stage 1 sees a feedback factor near 0.9       serious   Stage 1 compensated for unity gain            signoff run: stab_stage1 through the real
       above 1 MHz, 33 to 37 degrees if compensated                                                          follower, Rx, Cc and Rpz, three
       for 0.2                                                                                               corners
R5     Gain node near 0.1 V at ss_cold with Rf from  serious   Cf and Rf close at the gain node, a low-Vt    signoff run: levels bench at three corners,
       the follower output, cascode in triode                  follower lifts the output, levels taken from  project rows csa_headroom_below and
                                                               an .op                                        csa_headroom_above
R6     R1 and R2 take 11% of the output noise at Ac  serious   Ac near 24 with Cc = 12 pF and C1 = C2 = 2.9  signoff run: noise bench, stretch row
       = 15                                                    pF                                            shaper_noise_share
R7     Charge gain from Cc/Cf is 4.3% high against   moderate  The model takes Ac and time constants from    signoff run: model bench, row model_peak
       the coupling divider and follower gain                  simulation                                    (0.46%, 0.26%, 0.56% at tt, ss_cold, ff_hot)
R8     vref filter noise reaches the output with a   moderate  Filter capacitor 10 pF, term budgeted         signoff run: noise bench, share of the vref
       DC gain of 1.6, about 60 e- with 5 pF                                                                 filter
R9     Folding-sink flicker noise of 110 to 125 e-   moderate  Folding sink at L = 4 um                      signoff run: noise bench, share of the folding
       at L = 2 um                                                                                           sink
R10    The channel settles 50 to 100 us after        moderate  startup bench prints the ready time for the   signoff run: startup bench, figure ready_us
       power-up, unseen by any row                             datasheet
R11    Peaking time spans about 375 to 590 ns over   serious   None within the specification: centred at     signoff run: pulse bench, row peaking_time at
       the RC corners against 425 to 575 ns                    typical, three attempts in doc/attempts       three corners, project rows
                                                                                                             peaking_time_tt and
                                                                                                             peaking_time_centre
=====  ============================================  ========  ============================================  ====================================

3. Findings of the second review
================================

Two more cases were found by reading the plan and the specification. Both held
for the plan, and both are fixed as below.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
S1     The baseline was taken against the same       serious   The shift is each sample's output less the    signoff run: baseline bench (30 samples), which
       sample's vref, which hides a vref error,                mismatch-free output at the same corner,      also prints the systematic offset
       although the next stage sees out alone and              taken in the same run. So defined, the        against vref
       out moves by 1.62 times any vref error                  3-sigma spread is -11.7 to +11.2 mV at tt
                                                               (signoff run, schematic)
S2     Once the all-corner peaking-time row is       serious   A binding project row holds 425 to 575 ns at  signoff run: project row peaking_time_tt, pulse
       accepted as unmet, nothing holds 500 ns at              typical alone                                 bench
       typical, so a 25% resistor error would ship
=====  ============================================  ========  ============================================  ====================================

4. Findings of the review of the first cut
==========================================

The landed first cut was read netlist by netlist and bench by bench, and
probe decks were run on the schematic at tt, ss_cold and ff_hot. Each
finding below was shown by a run.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
S3     The ddf bench read element values by          serious   The ddf bench is an AC run of the core,       signoff run: ddf bench (measure.ddf, tests in
       instance name, so its rows could fail only              fitted to a double pole and one extra pole    tests/test_ddf.py), project row
       when a value was edited. A fit of the                   from 1 kHz to 1 MHz. R1 is six units and R2   ddf_coincidence at three corners on
       simulated response gave a coincidence of                and Rfb one unit of one drawn segment, which  the extracted core
       0.919 at tt (slightly complex poles)                    puts the fitted coincidence at 1.003 at tt.
                                                               The element-value rows ddf_tau and
                                                               output_tau are replaced by this row and by
                                                               peaking_time_centre
S4     Peaking time 540 ns at tt, 8% above 500 ns    moderate  Coupling capacitor 11.75 pF and output pole   signoff run: project row peaking_time_centre
                                                               211 ns on the extracted core. The least       (490 to 510 ns at tt), row
                                                               worst-corner miss is the design               peaking_time at three corners
                                                               (doc/attempts)
S5     A 1 mV step on vdd gave -35.6 mV at the       serious   M1 and its vref replica, sources and          signoff run: supply bench, project row
       output (5.75 fC, 131 times the ENC),                    n-wells, on their own supply vddi. Every      supply_step at three corners, power
       because M1's source was on vdd while the                bench feeds vdd and vddi through 1 Ohm, and   bench counting both supplies
       detector returns to ground                              the power bench counts both
S6     The CSA folding sink was 62 to 71 mV from     serious   See doc/failures.rst Sections 2.9 and 2.12.   signoff run and make crossings: levels bench, per-device margins
       triode, while the node-voltage rows                     levels bench prints Vds - Vdsat for every     and the least-margin project row
       reported 0.48 to 1.05 V                                 saturated device of the schematic blocks
S7     The noise bench grouped devices by instance   serious   Noise grouped by block path, the core as one  signoff run: noise bench on the extracted core
       name and stopped on a name it did not know,             block, the per-element split of the core      (tests/test_noise.py)
       so it could not run on an extracted core                printed only on the schematic
=====  ============================================  ========  ============================================  ====================================

5. Findings of the review of revision 3
=======================================

Revision 3 moved M1 and its replica to the quiet supply vddi and made the
drawn core its own cell. It was reviewed by reading, with one trial run at tt
of copies of the cells changed as planned.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
A1     With only M1's source on vddi, a 1 mV step    serious   M1 and its replica each in an n-well tied to  signoff run: supply bench, startup bench with
       on vdd still gave +13.7 mV at the output,               vddi                                          vdd and vddi ramped in both orders
       and vddi up with vdd at 0 V drew 29 mA
       through M1's source junction
A2     vddi 0.36 V above vdd starved the follower    serious   vddi at most 0.1 V above vdd, stated in the   signoff run: levels and pulse rows at vddi = vdd
       source, and the 80 fC peak came out 16% low             datasheet                                     + 0.1 V and vdd - 0.1 V
A3     Noise on vddi is series noise at M1's gate,   serious   The noise bench adds a source of the allowed  signoff run: noise bench, rows enc and
       which .noise of an ideal supply leaves out              density on vddi                               dynamic_range
A4     Benches and the planted fault used            serious   DDF figures from the AC fit (S3), noise by    signoff run and core run: ddf and noise benches on the
       schematic device names that the extracted               block path (S7), the circuit fault moved to   extracted core, faults check of
       core does not keep                                      Rpz in the coupling network, a layout fault   signoff run
                                                               on the drawing script
=====  ============================================  ========  ============================================  ====================================

6. Findings met while building the model
========================================

The behavioural model was built against the extracted channel. Each case
below was shown by a run of the model bench deck, and each is also a note in
doc/failures.rst, Section 6.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
M1     Ac taken as a number put the model's 40 fC    serious   The model fits Ac/(1 + s tau) to the ratio    signoff run: model bench, row
       peak 6.7% above the transistors at ss_cold,             of the detector and test-current responses,   model_peak, project row
       because the charge amplifier and coupling               error 0.26% at ss_cold. A project row holds   charge_amplifier_rise
       network rise in about 70 ns there                       tau under 100 ns
M2     The shaper amplifier and vref filter noise    moderate  That group is kept as its simulated density   signoff run: model bench, project
       fits three power terms only to 37% rms                  at the shaper input and carried through the   rows model_enc and
                                                               model's shaper transfer                       model_dynamic_range
M3     With the rise time in the model, an Rx one    serious   The fault rx_decade is caught on the project  signoff run: faults check
       decade long left the model's peak within                row charge_amplifier_rise (195 to 319 ns
       0.32% of the transistors, so model_peak                 against at most 100 ns)
       could not catch that slip
=====  ============================================  ========  ============================================  ====================================
