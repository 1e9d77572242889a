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

=====  =========================================================  ========  ===========================================================  ===============================================
ID     Failing case                                               Severity  Fix                                                          Covered by
=====  =========================================================  ========  ===========================================================  ===============================================
R1     Rf body capacitance (0.35 pF) moves the CSA slow pole      serious   Rf drawn and simulated as ten segments, Rpz set from the     pulse bench, rows tail and undershoot
       from 4.0 us to about 3.3 us, so a lumped Rpz leaves 2%               segmented slow pole
       undershoot and a 1.4% tail at 5 us
R2     Av2 noise reaches the output through a high-pass that      serious   Third pole moved to an output R3*C3 = tau after the Av2      noise bench, per-block shares, row enc
       tends to one, 150 e- added at 20 MHz                                 stage and outside the DDF loop
R3     A 41.7 kOhm Rx at the CSA output adds 87 e-                serious   Rx is no longer a pole, 4 kOhm remains                       noise bench, share of ibas_pz
R4     Stage 1 sees a feedback factor near 0.9 above 1 MHz,       serious   Stage 1 compensated for unity gain                           stab_stage1 through the real follower, Rx,
       33 to 37 degrees if compensated for 0.2                                                                                        Cc and Rpz, three corners
R5     Gain node near 0.1 V at ss_cold with Rf from the           serious   Cf and Rf close at the gain node, low-Vt follower lifts     levels bench at three corners, project rows
       follower output, cascode in triode                                   the output, levels taken from an .op                         csa_headroom_below and _above
R6     R1 and R2 take 11% of the output noise at Ac = 15          serious   Ac near 24 with Cc = 12 pF and C1 = C2 = 2.9 pF              noise bench, stretch row shaper_noise_share
R7     Charge gain from Cc/Cf is 4.3% high against the            moderate  The model takes Ac and time constants from simulation       model_peak (model not built yet)
       coupling divider and follower gain
R8     vref filter noise reaches the output with a DC gain of     moderate  Filter capacitor 10 pF, term budgeted                        noise bench, share of ibas_bias and the filter
       1.6, about 60 e- with 5 pF
R9     Folding-sink flicker noise of 110 to 125 e- at L = 2 um    moderate  Folding sink at L = 4 um or more                             noise bench, share of ibas_csa
R10    The channel settles 50 to 100 us after power-up, unseen    moderate  startup bench prints the ready time for the datasheet       startup bench, figure ready_us
R11    Peaking time spans about 375 to 590 ns over the RC         serious   None within the specification: centred at typical, three    pulse bench, row peaking_time at three
       corners against 425 to 575 ns                                        attempts in doc/failures.rst                                 corners, project row peaking_time_tt
=====  =========================================================  ========  ===========================================================  ===============================================

3. Findings of the second review
================================

Two more cases were found by reading the plan and the specification. Both held
for the plan, and both are fixed as below.

=====  =========================================================  ========  ===========================================================  ===============================================
ID     Failing case                                               Severity  Fix                                                          Covered by
=====  =========================================================  ========  ===========================================================  ===============================================
S1     The baseline was taken against the same sample's vref,     serious   The shift is each sample's output less the mismatch-free    baseline bench (30 samples), which also
       which hides a vref error, although the next stage sees               output at the same corner, taken in the same run. The       prints the systematic offset against vref
       out alone and out moves by 1.62 times any vref error                 replicas are sized for that budget
S2     Once the all-corner peaking-time row is accepted as        serious   A binding project row holds 425 to 575 ns at typical        project row peaking_time_tt, pulse bench
       unmet, nothing holds 500 ns at typical, so a 25% resistor            alone
       error would ship
=====  =========================================================  ========  ===========================================================  ===============================================
