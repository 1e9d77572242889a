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

7. Findings of the review of revision 4
=======================================

Revision 4 adds the output buffer Av3 and the third-order DDF mode ddf3. It
was reviewed by reading it against the specification, the reference's
Section IV and the drawn core of revision 3, with hand and numpy calculations
of the third-order denominator. The table below lists each finding.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
B1     80 fC in ddf3 at ss_cold puts the Av3 input   serious   Av2 and Av3 take a complementary input (an    signoff run: margins bench, rows
       near 0.48 V and the Av2 input 0.55 V below              nfet_01v8_lvt and a pfet_01v8_lvt pair        least_core_vds_margin and
       vref, under the 0.68 V floor of the NMOS                into one folded cascode), because a PMOS      least_core_vds_margin_ddf3
       input pair                                              pair alone cannot reach vref at ss_cold
                                                               (Vsg 0.705 V at 10 uA). Every saturated core
                                                               device is judged on the 80 fC transient in
                                                               both modes
B2     alpha_x was written Av3*Cx/C2. Driven from    serious   Cx is one of the four C2 units, its bottom    signoff run: ddf bench, rows
       the Av3 output it is Av2*Av3*Cx/(C2 + Cx),              plate switched from vss to the Av3 output     pole_spread_low_ddf3 and
       and a Cx beside C2 gives 0.27 or 0.46 with              (alpha_x = 0.34). Av2 is never switched       pole_spread_high_ddf3; faults
       split poles                                                                                           check (cx_driver_swapped, caught on
                                                                                                             peaking_time_centre_ddf3)
B3     A 5% noise allowance for Av3 would take the   moderate  Av3, the switches and the Cx path together    signoff run: noise bench, row
       dynamic range at tt under the 1,600 goal                at most 3% of the output noise power, each    added_noise_share
                                                               printed
B4     A copy of the stage-1 amplifier draws         moderate  Av3 is a design of its own, budgeted at       signoff run: power bench, rows power
       159 uA and puts the channel at 1.90 mW                  60 uA                                         and power_ddf3
=====  ============================================  ========  ============================================  ====================================

8. Findings of the post-layout review
=====================================

The drawn core of revision 3, its extraction and every bench were read, and
single benches were run at tt (noise four ways, startup, pulse, an 80 fC
device-margin probe at three corners). The fixes were made on the redrawn
core of revision 4.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
L1     Magic counts the m4-over-m3 overlap above     serious   One unit extracted alone: 32.2 fF, 4.4% of    doc/failures.rst Section 7.8;
       each MIM unit as wiring capacitance beside              the kit model's 0.727 pF. The design is       scripts/mim_corrected.py; a 'tool:'
       the device model (35.5 fF a unit), and the              centred on the extraction with that overlap   row in signoff/pending for each
       R unit was centred on it                                removed                                       centring row judged on the raw
                                                                                                             extraction
L2     ENC included 2 nV/sqrt(Hz) on vddi at 46 e-   serious   The detector returns to vddi in every bench.  signoff run: noise bench, rows enc
       per nV/sqrt(Hz), and a 10 mV, 1 MHz sine on             The noise bench carries 10 nV/sqrt(Hz) and    and dynamic_range; supply bench
       vddi equalled 51 fC                                     prints enc_per_nv_vddi; the supply bench      figures sine_vddi_fc_*
                                                               prints 10 mV sines on vddi
L3     At 80 fC the Av2 tail reached -28 mV of       serious   Margins of every saturated core device on     signoff run: margins bench, rows
       Vds - Vdsat at ff_hot, and no row judged the            the 80 fC transient of the extracted core,    least_core_vds_margin and
       core devices                                            in both modes, as rows                        least_core_vds_margin_ddf3
L4     The loop-break joins were 100 um and more     moderate  Each pair labelled side by side at its        core run: drc, lvs, core_phase_margin;
       apart, and vdd was one 0.4 um track 531 um              amplifier output (1.2 to 2.0 um), vdd and     one extraction with resistance at
       long                                                    vss on 4.4 um m4 rails                        tt, doc/verification.rst Section 6
L5     Two causes were given for the ready time      minor     The 200 us filter on the folding-sink gate    doc/datasheet.rst, doc/verification.rst;
                                                               is named as the cause everywhere, and the     signoff run: startup bench, figure
                                                               ready time stays a printed figure             ready_us
=====  ============================================  ========  ============================================  ====================================


9. Findings of the review of the buffered core
==============================================

The redrawn core with Av3 and the third-order mode, its benches and the
'tool:' rows were read, and the loads, modes and margins benches, an Av3
follower deck and a ddf3 linearity deck were run at ss_cold, ff_hot and
ss_hot_lv. The table below gives each finding and its fix.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
D1     ss_cold, ddf3, 40 fC, 5 pF load: 673.8 ns     serious   Av3 repaired (D2). The ratio rows of every    signoff run: modes bench, rows
       against 651.2 ns in the default mode, a                 mode are judged with 1 pF and 5 pF on the     peaking_ratio_ddf3,
       ratio of 1.035 against 0.97 to 1.03, while              output, and the load rows run at every        peaking_ratio_tlong and
       the load rows ran only at tt and ff_hot in              corner in the default mode and in ddf3        peaking_ratio_ddf3_tlong at 1 pF
       the default mode                                                                                      and 5 pF; loads bench, rows
                                                                                                             peaking_load_shift* in both orders
D2     At ss_cold only the NMOS pair of Av3          serious   Av3 rebuilt as a folded-cascode follower.     signoff run: stab_a3, startup (row
       conducts at the baseline, its unity-gain                A current switch steers the NMOS tail to the  av3_startup), linearity (inl_ddf3),
       frequency falls from 5.6 MHz to 2.1 MHz at              PMOS pair below vsw, and a reference of its   noise (added_noise_share), margins;
       the bottom of the swing and the follower                own holds gm over corners. gm spread 1.18:1   a follower deck run once on the
       gain steps from 0.988 to 1.003, which                   over corners and swing, open-loop gain 309    schematic and not kept (doc/failures.rst
                                                                                                             Section 7)
       compresses the 80 fC pulse by 0.8% in ddf3              to 1,646 with Co and 2 pF, compression at
                                                               80 fC 0.02% at ss_cold (follower deck,
                                                               schematic)
D3     The signed-off netlist kept the doubled MIM   serious   make extraction draws each MIM size of the    signoff run and core run: every
       overlap (514.7 ns against 490 to 510), five             core alone, reads its overlap from Magic      row, pex figure wiring_fF;
       compensation and Cbat units too, while                  and takes it off every device by its own      tests/test_mim_corrected.py
       `extracted` in signoff serves the case                  size. Both configurations name the result
                                                               in `extracted`, and the two 'tool:' rows
                                                               are gone
=====  ============================================  ========  ============================================  ====================================

The open-loop gain of Av3 with R1b on its output in ddf3 stayed between 127
and 201 over the corners in the follower deck of the first repair, under
the 200 that the plan asks. After the repairs below, the loop gain that the
stab_a3 bench reads at 10 Hz on the corrected extraction (double injection,
sign-off run of the re-centred core) is 305 to 341 in ddf3, 400 to 438 in
ddf3 with tlong, and 1,052 to 1,151 in the two second-order modes.

Three faults of the repaired core were found later on its corrected
extraction. The Av3 folding sources kept under 100 mV on the fast ddf3 edge
at ss_cold, the PMOS tail of Av3 floated at the baseline and kept a memory
of the last pulse, and the Av2 delay moved 12:1 over the corners, which
spread the ddf3 poles past the window. doc/failures.rst, Sections 8.17 to
8.21, gives each with its fix (cascode gate capacitors and lower cascode
bias, a 0.1 uA keeper, an Av2 reference of its own, and the re-centring).
The margins bench (least_core_vds_margin_ddf3 and
least_core_vds_margin_ddf3_tlong), the ddf bench (pole_spread_high_ddf3)
and the modes bench (peaking_ratio_ddf3_tlong) cover them.

10. Findings of the review of the 1 us plan
===========================================

The plan of the second peaking time was read against the landed core, and
three trials were run on a copy of the schematic core with every resistor
doubled. The table below gives each finding and its fix.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
T1     Doubling every resistor gives 498.4 ns to     serious   Sections sized for a ratio near 2.00 at tt,   signoff run: rows
       926.2 ns at tt (1.858) and 1.828 at                     R1a 457.5 kOhm and R1b 679.2 kOhm against     peaking_time_centre_tlong,
       ss_cold, against 1.95 to 2.05                           220.1 and 330.1 kOhm, a tt centring row and   peaking_time_centre_ddf3_tlong,
                                                               a gain window of each mode                    peaking_ratio_*, gain_tlong,
                                                                                                             gain_ddf3_tlong
T2     The delay corrections double with the         serious   Four resistor sets from fits of each mode.    signoff run: ddf bench, rows
       resistors: the default-order coincidence               R2 and R3 each have their own short for ddf3  ddf_coincidence_tlong,
       goes to 1.056 and the ddf3 spread to 1.089              with tlong (a series pair of gates, one from  pole_spread_low_ddf3_tlong,
       at ff_hot                                               each driver)                                  pole_spread_high_ddf3_tlong
T3     A 10 us tail would ease the specification's   serious   The 5 us row is held in both 1 us modes and   signoff run: pulse bench, rows
       tail row in the 1 us modes                              stays listed as out of reach with its best    tail_tlong, tail_ddf3_tlong (three
                                                               figure; the 10 us row stands beside it        records under doc/attempts),
                                                                                                             tail10_tlong, tail10_ddf3_tlong
T4     Each shorting switch at 1% of its string      serious   Sections switched in by one gate and shorted  signoff run: switches bench, rows
       takes about 1% off the ratio, with a spread             by two, so each gate takes the same share of  switch_ratio_shift,
       over corners that centring does not remove              its string in its own mode. Each shift held   switch_ratio_shift_full,
                                                               between -0.5% and zero, so all of them move   switch_leakage_baseline
                                                               the ratio by at most 0.5% over corners,
                                                               charge and order; leakage into R1 printed
                                                               at ff_hot
T5     With offsets of 4 mV and 8 mV the gains of    moderate  The baseline budget restated per mode and a   signoff run: baseline bench, rows
       ddf3 with tlong give 54 mV at 3 sigma                   30-sample row in every mode                   baseline, baseline_ddf3,
                                                                                                             baseline_tlong,
                                                                                                             baseline_ddf3_tlong
=====  ============================================  ========  ============================================  ====================================
