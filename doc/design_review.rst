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

2. Findings of the first review
===============================

The table below lists each finding, its failing case, its severity, the fix
and the bench that covers it.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
R1     Rf body capacitance (0.35 pF) moves the CSA   serious   Rf drawn and simulated as ten segments, Rpz   pulse bench, rows tail and
       slow pole from 4.0 us to about 3.3 us, so a             set from the segmented slow pole in the       undershoot
       lumped Rpz leaves 2% undershoot and a 1.4%              channel
       tail at 5 us
R2     Av2 noise reaches the output through a        serious   Third pole moved to an output R3*C3 = tau     noise bench, per-block shares, row
       high-pass that tends to one, 150 e- added at            after the Av2 stage and outside the DDF loop  enc
       20 MHz
R3     A 41.7 kOhm Rx at the CSA output adds 87 e-   serious   Rx is no longer a pole, 2 kOhm remains        noise bench, share of ibas_pz
R4     Stage 1 sees a feedback factor near 0.9       serious   Stage 1 compensated for unity gain            stab_stage1 through the real
       above 1 MHz, 33 to 37 degrees if compensated                                                          follower, Rx, Cc and Rpz, three
       for 0.2                                                                                               corners
R5     Gain node near 0.1 V at ss_cold with Rf from  serious   Cf and Rf close at the gain node, a low-Vt    levels bench at three corners,
       the follower output, cascode in triode                  follower lifts the output, levels taken from  project rows csa_headroom_below and
                                                               an .op                                        csa_headroom_above
R6     R1 and R2 take 11% of the output noise at Ac  serious   Ac near 24 with Cc = 12 pF and C1 = C2 = 2.9  noise bench, stretch row
       = 15                                                    pF                                            shaper_noise_share
R7     Charge gain from Cc/Cf is 4.3% high against   moderate  The model takes Ac and time constants from    model_peak (model not built yet)
       the coupling divider and follower gain                  simulation
R8     vref filter noise reaches the output with a   moderate  Filter capacitor 10 pF, term budgeted         noise bench, share of the vref
       DC gain of 1.6, about 60 e- with 5 pF                                                                 filter
R9     Folding-sink flicker noise of 110 to 125 e-   moderate  Folding sink at L = 4 um                      noise bench, share of the folding
       at L = 2 um                                                                                           sink
R10    The channel settles 50 to 100 us after        moderate  startup bench prints the ready time for the   startup bench, figure ready_us
       power-up, unseen by any row                             datasheet
R11    Peaking time spans about 375 to 590 ns over   serious   None within the specification: centred at     pulse bench, row peaking_time at
       the RC corners against 425 to 575 ns                    typical, three attempts in doc/failures.rst   three corners, project row
                                                                                                             peaking_time_tt
=====  ============================================  ========  ============================================  ====================================

3. Findings of the second review
================================

Two more cases were found by reading the plan and the specification. Both held
for the plan, and both are fixed as below.

=====  ============================================  ========  ============================================  ====================================
ID     Failing case                                  Severity  Fix                                           Covered by
=====  ============================================  ========  ============================================  ====================================
S1     The baseline was taken against the same       serious   The shift is each sample's output less the    baseline bench (30 samples), which
       sample's vref, which hides a vref error,                mismatch-free output at the same corner,      also prints the systematic offset
       although the next stage sees out alone and              taken in the same run. So defined, the        against vref
       out moves by 1.62 times any vref error                  3-sigma spread is -11.7 to +11.2 mV at tt
                                                               (signoff run, schematic)
S2     Once the all-corner peaking-time row is       serious   A binding project row holds 425 to 575 ns at  project row peaking_time_tt, pulse
       accepted as unmet, nothing holds 500 ns at              typical alone                                 bench
       typical, so a 25% resistor error would ship
=====  ============================================  ========  ============================================  ====================================
