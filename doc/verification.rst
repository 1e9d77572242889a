===================
IBAS verification
===================

1. Testbenches
==============

Every row of signoff/ibas.limits.toml and every project row of
signoff/ibas.toml is judged by `signoff run signoff/ibas.toml` from the plain
ngspice decks under benches/. Each deck runs the whole channel (ibas, or
ibas_open where a loop must be opened) at the corner that signoff gives. The
shaper core ibas_core is simulated from Magic's extraction of
layout/ibas_core.tcl (capacitance only), and the charge amplifier, the
coupling network, the bias and the rest of the shaper from their schematics.
The detector is a 20 ns current pulse (1 ns edges) into 5 pF, electrons
entering the input, and both return to vddi, as a detector's bias network
returns to the front end's quiet supply. The output carries the 2 pF input
of the next stage. The mode inputs ddf3 and tlong are deck parameters
(mode_ddf3, mode_tlong, 0 or 1), each driven as that fraction of vdd through
1 kOhm, and the rows of the third-order mode run the same decks with
mode_ddf3 = 1.
vdd and vddi come from their own sources, each through 0.1 Ohm and 1 nH of
package and bond wire. Where a waveform becomes a figure, a post script of
the measure package does it.

The drawn core has its own configuration, signoff/ibas_core.toml (kind
analog), which requires zero DRC errors in KLayout and Magic, an LVS match,
and the core_stab bench at every corner.

The benches are listed in the table below. The time is the wall time of
`signoff sim CONFIG BENCH --corner tt` on the 8-core machine of the project,
measured once with the extracted core. The baseline bench and the mismatch
row of the levels bench run their 30 samples in parallel.

===========  ===========================  ================================================  ========
Bench        Deck, post script            Figures                                           Time (s)
===========  ===========================  ================================================  ========
pulse        pulse.sp, measure.pulse      gain_mv_fc, peaking_ns (40 fC), tail_pct,          30.8
                                          tail_10us_pct, undershoot_pct (80 fC)
linearity    linearity.sp,                inl_pct over 2, 5, 10, 20, 30, 40, 60 and 80 fC    32.0
             measure.linearity
noise        noise.sp, measure.noise      enc_e, dr, noise_uv, shaper_share_pct, the         12.3
                                          share of every block, av3_share_pct,
                                          switches_share_pct, cx_path_share_pct,
                                          added_share_pct, enc_vddi_e, enc_per_nv_vddi
baseline     baseline.sp                  shift_mv, systematic_mv (30 samples at tt)         27.6
power        power.sp                     mw (vdd and vddi), quiet_mw (vddi alone)           7.9
stab_csa     stab_csa.sp,                 pm_deg of the charge amplifier loop                10.1
             loops.sp,
             measure.loopgain
stab_stage1  stab_stage1.sp,              pm_deg of the stage-1 loop                         10.4
             loops.sp,
             measure.loopgain
stab_av2     stab_av2.sp,                 pm_deg of the Av2 loop                             9.6
             loops.sp,
             measure.loopgain
stab_vref    stab_vref.sp,                pm_deg of the vref replica loop in ibas_bias       11.0
             loops.sp,
             measure.loopgain
stab_a3      stab_a3.sp,                  pm_deg of the Av3 follower loop                    --
             loops.sp,
             measure.loopgain
startup      startup.sp, measure.startup  iref_ua, settle_us, ready_us over four power-ups   17.5
levels       levels.sp                    node levels, headroom, Vds - Vdsat of every        16.6
                                          saturated CSA and bias device, the least of them
supply       supply.sp                    step_fc_per_mv (vdd), step_vddi_fc_per_mv,         25.6
                                          sine_fc_10k, sine_fc_100k, sine_fc_1m and
                                          sine_vddi_fc_* for 10 mV on each supply
ddf          ddf.sp, measure.ddf          av2, r1_kohm, tau_ns, coincidence,                 7.4
                                          extra_pole_ns, fit_residual_pct, output_tau_ns,
                                          output_gain; in ddf3 spread_low, spread_high
loads        loads.sp, measure.loads      peaking_ns at 2 pF, shift_1p_pct, shift_5p_pct     --
modes        modes.sp, measure.modes      peaking_base_ns, peaking_stepped_ns,               --
                                          peaking_ratio, settle_rise_us, settle_fall_us
switches     command python3 -m           peaking_ratio_small, peaking_ratio_full,           --
             measure.switches, deck       switch_shift_small_pct, switch_shift_full_pct,
             switches.sp                  switch_shift_swing_pct, share_shift_full_pct,
                                          ron_max_ohm, leak_na, leak_baseline_mv,
                                          r1_kohm_500ns, r1_kohm_1us, every switch in
                                          switches.txt
margins      command python3 -m           least_core_vds_margin_mv on the 80 fC transient,   --
             measure.margins, deck        every device's margin in margins.txt
             margins.sp
core_stab    core_stab.sp,                pm_deg of the stage-1 loop of the drawn core       6.8
             measure.loopgain             (signoff/ibas_core.toml)
model        command python3 -m           peak_err_pct, and the model's gain_mv_fc,          13.0
             model.bench, deck model.sp   peaking_ns, enc_e, dr, shaper_share_pct and
                                          parameters
===========  ===========================  ================================================  ========

The times of the benches added with the modes (marked --) were not measured
one by one, and the times in the table were taken with the 2 ns step that
doc/failures.rst, Section 8.16, replaced, so they are longer than today's.
A whole `signoff run signoff/ibas.toml` with the 10 ns step took 819 s on
the 8-core machine (733 s of benches and 83 s of faults), and
`signoff run signoff/ibas_core.toml` 39 s, in the runs that made the tables
of the README.

Each loop bench names its own loop and includes loops.sp, which holds the
channel with its five loops opened and runs the double injection of the
named loop only. For the Av3 runs the stage-1 and Av2 outputs
are opened for AC (1 MH in series, 1 F to ground), because in ddf3 the Av3
loop sits inside the DDF loop and the loop through Cx (doc/failures.rst,
Section 4.8). Rows with vddi 0.1 V above or below vdd run
the levels and pulse benches again with the deck parameter vddi_offset.

2. Methods
==========

2.1 Pulse figures
-----------------

The baseline is the mean output over the 0.5 us before the charge arrives at
2 us. A run whose baseline moves by more than 0.5 mV there has not settled
and gives no figure. The gain is the peak below the baseline at 40 fC, over
40 fC. The peaking time runs from the last crossing of 1% of the peak on the
leading edge to the peak. The tail is the distance from the baseline 5 us
after an 80 fC charge, and the undershoot is the largest excursion above the
baseline after the 80 fC peak, both as a share of that peak. tail_10us_pct is
the same distance 10 us after the charge, ten peaking times of the 1 us
modes. A pulse that
rises more than it falls is refused as a swapped sign.

2.2 Linearity
-------------

The eight peaks are fitted with a least-squares straight line (slope and
offset). The INL is the largest residual as a share of the fitted 80 fC
amplitude.

2.3 Noise
---------

The noise bench runs .noise from 1 Hz to 100 MHz at 50 points a decade, with
the sparse solver, and integrates the squared output density by the
trapezoid rule. The ENC is the rms output noise over the peak per electron
of a 40 fC pulse of the same run, and the dynamic range is 80 fC over the
ENC. vddi carries 2 nV/sqrt(Hz) of white noise, the density the channel
allows on that supply, from a resistor whose thermal noise is copied in
series with the vddi source. Its value is set from the corner temperature.

Each device's contribution is grouped into blocks by its instance path
(charge amplifier, coupling network, shaper, bias, and the bench supply).
Inside the shaper, the vref filter, the output pole and the core are groups
of their own. The extracted core is one group, because Magic renumbers its
devices. Its split into stage 1, Av2, R1, R2 and Rfb with Rg is printed only
when the core is the schematic (`signoff sim ... --schematic`). The shares
must add up to 100%, and a block that makes no noise (a resistor model
without noise, for example) fails the run.

2.4 Loop stability
------------------

ibas_open brings each feedback loop out as a pair of nets, the amplifier
side and the load side: the charge amplifier, stage 1, the Av2 stage and the
vref replica of the bias block, whose gain node is tied to its input.
loops.sp joins every pair through a zero-volt probe with a shunt current
source, so the channel is whole, and opens one loop at a time. Middlebrook's
double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage run and
a current run. The margin is the least over every downward unity crossing.
A loop whose gain at 10 Hz is not real, positive and above one gets none,
and so does a loop whose margin lies outside -180 to 180 degrees, because
its phase has climbed a whole turn from its first point. The stage-1 loop is
opened at the stage-1 output, so the real follower, Rx, Cc and Rpz drive it.
Opening the stage-1 or the Av2 output also opens the DDF loop, so each figure
is the whole loop gain at that node. core_stab opens the same stage-1 pair
in the configuration of the drawn core.

2.5 Baseline
------------

Each of the 30 fixed-seed mismatch samples is run twice in one deck: as
drawn from the kit's mismatch model, and with the mismatch switched off. The
shift is the difference of the two output levels, so any error of vref
counts at its full gain to the output, as the next stage sees it. The deck
also prints the systematic offset of the output from vref.

2.6 Start-up
------------

The channel is powered up four times: both supplies ramped in 100 us, both
in 1 us, vdd first with vddi 50 us later, and vddi first with vdd 50 us
later. Times count from the later supply. iref_ua is the smallest final
current of the beta multiplier, and settle_us the longest time from 90% of
the supply until that current stays within 5% of its final value. ready_us
is the longest time until the channel output stays within 1 mV of its final
baseline. A run whose current or output still moves in its last tenth gives
no figure.

2.7 DDF transfer
----------------

The ddf bench drives an AC current into the stage-1 virtual ground of the
whole channel and records the Av2 output, v2 and the channel output from
1 kHz to 10 MHz. From 1 kHz to 1 MHz the transimpedance is fitted by least
squares to -R1/((1 + s*b1 + s^2*b2)(1 + s*tx)), where tx lumps the amplifier
delays. tau_ns is sqrt(b2), and the coincidence b1^2/(4*b2) is one for two
coincident real poles and below one for a complex pair. A fit that misses
the response by more than 1% anywhere in the band, a transimpedance of the
wrong sign, or an Av2 below one gives no figure. Av2 is the ratio of the Av2
output to v2 at 1 kHz, and output_tau_ns the single pole from the Av2 output
to the channel output. The 1 us modes use the same band and the same gate,
and the order of the fit follows ddf3 alone.

2.8 Supply rejection
--------------------

The supply bench measures the gain at 40 fC, then steps vdd by 1 mV (20 ns
edge) and, in another run, vddi by 1 mV. Each figure is the largest output
excursion over the 10 us after the step, divided by the gain, in fC per mV.
An AC run with 10 mV on vdd gives the output amplitude at 10 kHz, 100 kHz and
1 MHz, divided by the gain, in fC. Every measure has its own name, so one that
finds no event stops the run.

2.9 Device margins
------------------

The levels bench prints Vds - Vdsat from the operating point for each of the
26 saturated devices of the charge amplifier and the bias (the start-up
switches aside), and the least of them. The project row least_vds_margin
holds it at 100 mV at every corner, in every mismatch sample at tt, and with
vddi 0.1 V above and below vdd where the supply range allows. The devices of
the drawn core are renumbered by extraction, so their margins are not
printed.

2.10 Behavioural model
----------------------

The model bench is a command of signoff, which hands it the corner header and
the netlists of the listed cells (the core as extracted). model/bench.py puts
them in front of benches/model.sp and runs it once in its own folder. The deck
holds the whole channel and runs, in this order, an AC run driven by the
detector, an AC run driven by a test current into the stage-1 virtual ground,
.noise at 5 pF and at 10 pF of detector, and the 40 fC transient.

The charge gain is the ratio of the two AC responses at the output, fitted to
Ac/(1 + s*tau) from 20 kHz to 3 MHz. R1 is the returned test current at
1 kHz, Av2 the ratio of the Av2 output to v2 at 10 kHz, C1 the current
balance at the virtual ground, R2C2 the delay from the stage-1 output to v2
and the output pole the delay from the Av2 output to the channel output, each
averaged from 100 kHz to 300 kHz and refused if it moves by more than 5%
there. C1/C2 is the ratio of their drawn MIM areas in the netlist. The
noise of the charge amplifier, coupling network, bias and supply, referred
to the detector, is fitted to P + F f + W f^2 from 10 kHz to 2 MHz at both
detector capacitances, and the growth of W gives the input capacitance. R1
and R2 are found in the core netlist as the resistor path from out to in and
the resistor from s1load to v2. Their noise is left to equations (2) and (11)
of "Shaper Design in CMOS for High Dynamic Range", and every other shaper
device is kept as its density at the shaper input. The model then gives the
40 fC pulse through its own transfer, measured as in Section 2.1, and the
ENC. peak_err_pct is the model's peak against the transient of the same run.
A failed simulation, a missing file or vector, a fit worse than its bound or
an Av2 that is not positive gives no figure.

2.11 Mode changes
-----------------

The modes bench steps one mode input while the channel idles and sends a
40 fC charge in each mode: at 10 us in the base mode, at 70 us with the input
high and at 130 us in the base mode again. The parameter toggle selects the
input that steps (0 for ddf3, 1 for tlong), the other input holds the level
of its mode parameter, and cload sets the output load (2 pF unless given).
The 30 us stretches between the charges and the steps let a 1 us pulse and
its tail die out. peaking_ratio is the peaking time with the input high over
the mean of the two base pulses. The settling times run from each step until
the output stays within 1 mV of its level just before the next charge. A
record in which neither or both inputs step, or a step that falls outside
its stretch, gives no figure.

2.12 Mode switches
------------------

The switches bench is a command of signoff like the margins bench. It finds
every transmission gate of the core in the netlist from the gate nets of its
devices (a mode driver output), groups parallel devices into one switch by
their channel nets, and assigns each switch to its resistor string (R1a, R1b,
R2 or R3) from those nets. It then runs the channel twice in the order that
mode_ddf3 gives, once with tlong low and once with it high. Each run prints
the conductance and the channel, junction and GIDL currents of every switch
device at the operating point and the output shift for 10 nA into the
virtual ground, and runs an 8 fC and an 80 fC pulse twice: as drawn, and with
a 1 Ohm bench resistor across every closed switch on a string that carries
the signal. The peaking times of these runs have their peak refined by a
parabola through the three samples round it.

switch_shift_small_pct and switch_shift_full_pct are the change of the
peaking ratio of the 1 us mode to the 500 ns mode that the on-resistance of
the switches makes, (t1us/t1us,bypassed)/(t500/t500,bypassed) - 1, at 8 fC and
at 80 fC. Their spread over the corners and between the two charges is held
to 0.5%. leak_baseline_mv is the output shift that the leakage into the R1
nets makes, the current of every switch device on those nets (channel current
only where the switch is open) times the measured transimpedance, the worse
of the two runs. It is held to 1 mV at ff_hot. switches.txt gives for every
switch its nets, gate, string, on-resistance at the operating point, its share
of its string's voltage over the pulse and its leakage, in both runs. A switch
that is no transmission gate, a string with no switch, a run whose mode pins
do not match its deck, or a missing record gives no figure.

3. Power-up ready time
======================

No row holds the ready time. The startup bench gives the values below
(signoff run, extracted core). The 200 us filter on the gate of the folding sink sets it,
and the channel is ready about 1 ms after the later supply.

========  ========  =========  ========
Figure    tt        ss_cold    ff_hot
========  ========  =========  ========
ready_us  1387      1642       1129
========  ========  =========  ========

4. Measurement code and planted faults
======================================

The measure package carries its own tests under tests/ (`make unit`). Each
measurement is checked against a signal with a known answer, each pick of a
worst value in both orders, and missing or garbled input, which must fail.
Inputs written for the tests are in tests/cases/.

Five faults are planted by signoff in a copy of the project. Each must turn
a passing item into a failing one. The two faults of the drawn core that must
reach a simulation are planted in its schematic and its layout alike,
because `make extraction` refuses a layout that does not match its
schematic.

======================  ==========================================  ====================
Fault                   Slip                                        Caught by
======================  ==========================================  ====================
rpz_from_rf_cf          Rpz set from the lumped Rf*Cf (5 us)        row undershoot
                        instead of the segmented Rf's 4.44 us pole
rx_decade               Rx drawn one decade long (20 kOhm), a       project row
                        slow pole in front of the shaper            charge_amplifier_rise
c1_unit_unstrapped      one C1 unit left off its top-plate strap    LVS of ibas_core
                        in layout/ibas_core.tcl (make layout)
cx_driver_swapped       the Cx switches take their gates from the   project row
                        wrong driver, so ddf3 leaves Cx on vss      peaking_time_centre_ddf3
                        (make extraction)
tlong_short_on_r1       one gate of the R2d short wired across the  project row
                        R1a section of the 1 us mode, so tlong      peaking_time_centre_tlong
                        shorts that section (make extraction)
======================  ==========================================  ====================

5. Not run
==========

The charge amplifier, the coupling network, the bias and the vref filter are
not drawn, so their figures are from the schematic with estimated wire loads.
Antenna and density rules are not run. The shortest bench of each block was
run at eight corner crossings outside the sign-off (make crossings) before
the output buffer and the modes were added, and doc/crossings.rst holds that
result; the crossings were not rerun for the present core. Block decks run
while designing are not kept in the project. signoff/pending lists every
open item.

6. Extraction with wire resistance
==================================

One extraction of the core with wire resistance (parasitics = "rc", a
configuration kept outside the project) was simulated at tt for the pulse
and noise benches, on the core with the first cut of Av3, before the final
centring. It gave 10,662 resistors and 1,926 capacitors in the core, and ran
17 min for the pulse bench and 5 min for the noise bench. Its figures are
set beside those of the capacitance-only extraction of the same core below.

=========================  ==============  =============
Figure (tt)                C only          R and C
=========================  ==============  =============
gain, default (mV/fC)      5.901           5.891
peaking, default (ns)      526.4           530.7
peaking, ddf3 (ns)         560.7           565.3
ENC, default (e- rms)      312.1           312.2
ENC, ddf3 (e- rms)         298.6           298.6
=========================  ==============  =============

Wire resistance moves the peaking time by 0.8% and leaves the gain and ENC
unchanged, so the sign-off keeps the capacitance-only extraction. The noise
shares of the switches and the Cx path could not be read on that run,
because its nets carry the suffixes of their resistor pieces.
