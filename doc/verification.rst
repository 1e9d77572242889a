===================
IBAS verification
===================

1. Testbenches
==============

Every row of signoff/ibas.limits.toml and every project row of
signoff/ibas.toml is judged by `signoff run signoff/ibas.toml` from the plain
ngspice decks under benches/. Each deck runs the schematic channel (ibas, or
ibas_open where a loop must be opened) at the corner that signoff gives. The
detector is a 20 ns current pulse (1 ns edges) into 5 pF, electrons leaving
the input, and the output carries the 2 pF input of the next stage. Where a
waveform becomes a figure, a post script of the measure package does it.

The benches are listed in the table below. The time is the wall time of
`signoff sim signoff/ibas.toml BENCH --corner tt` on the 8-core machine of
the project, measured once. The baseline bench runs its 30 mismatch samples
in parallel.

===========  ===========================  ================================================  ========
Bench        Deck, post script            Figures                                           Time (s)
===========  ===========================  ================================================  ========
pulse        pulse.sp, measure.pulse      gain_mv_fc, peaking_ns (40 fC), tail_pct,          6.9
                                          undershoot_pct (80 fC)
linearity    linearity.sp,                inl_pct over 2, 5, 10, 20, 30, 40, 60 and 80 fC    8.2
             measure.linearity
noise        noise.sp, measure.noise      enc_e, dr, noise_uv, shaper_share_pct and the      2.7
                                          share of every block and element group
baseline     baseline.sp                  shift_mv, systematic_mv (30 samples at tt)         6.6
power        power.sp                     mw                                                 1.6
stab_csa     loops.sp, measure.loopgain   pm_deg of the charge amplifier loop                2.7
stab_stage1  loops.sp, measure.loopgain   pm_deg of the stage-1 loop                         2.3
stab_av2     loops.sp, measure.loopgain   pm_deg of the Av2 loop                             2.6
stab_vref    loops.sp, measure.loopgain   pm_deg of the vref replica loop in ibas_bias       2.3
startup      startup.sp, measure.startup  iref_ua, settle_us, ready_us                       7.5
levels       levels.sp                    node levels and headroom margins                   1.4
ddf          ddf.sp                       av2, tau_ns, coincidence, output_tau_ns            0.9
===========  ===========================  ================================================  ========

Each loop bench runs the double injection of all four loops and keeps the
figures of its own. The whole `signoff run`, three corners and the planted
fault, took about 30 s of wall time on the same machine (.ci/run in a fresh
clone, 31 s with the unit tests).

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
baseline after the 80 fC peak, both as a share of that peak. A pulse that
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
ENC. Each device's contribution is grouped by its instance path into blocks
and element groups. The shares must add up to 100%, and a block that makes
no noise (a resistor model without noise, for example) fails the run.

2.4 Loop stability
------------------

ibas_open brings each feedback loop out as a pair of nets, the amplifier
side and the load side: the charge amplifier, stage 1, the Av2 stage and the
vref replica of the bias block, whose gain node is tied to its input. loops.sp joins every pair through a zero-volt probe
with a shunt current source, so the channel is whole, and opens one loop at
a time. Middlebrook's double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2)
from a voltage run and a current run. The margin is the least over every
downward unity crossing, and a loop whose gain at 10 Hz is not real,
positive and above one gets none. The stage-1 loop is opened at the stage-1
output, so the real follower, Rx, Cc and Rpz drive it. Opening the stage-1
or the Av2 output also opens the DDF loop, so each figure is the whole loop
gain at that node.

2.5 Baseline
------------

Each of the 30 fixed-seed mismatch samples is run twice in one deck: as
drawn from the kit's mismatch model, and with the mismatch switched off. The
shift is the difference of the two output levels, so any error of vref
counts at its full gain to the output, as the next stage sees it. The deck
also prints the systematic offset of the output from vref.

2.6 Start-up
------------

The supply ramps to its corner value in 100 us and, in a second run, in
1 us. iref_ua is the smaller final current of the beta multiplier, and
settle_us the longer time from 90% supply until that current stays within
5% of its final value. ready_us is the longer time until the channel output
stays within 1 mV of its final baseline. A run whose current or output still
moves in its last tenth gives no figure.

3. Power-up ready time
======================

No row holds the ready time. The startup bench gives the values below. The
200 us filter on the gate of the folding sink sets it, and the channel is
ready about 1 ms after power-up.

========  ========  =========  ========
Figure    tt        ss_cold    ff_hot
========  ========  =========  ========
ready_us  1118      1362       883
========  ========  =========  ========

4. Measurement code and planted fault
=====================================

The measure package carries its own tests under tests/ (`make unit`). Each
measurement is checked against a signal with a known answer, each pick of a
worst value in both orders, and missing or garbled input, which must fail.
Inputs written for the tests are in tests/cases/.

One circuit fault is planted by signoff in a copy of the project:
tests/faults/r1_r2_exchanged.patch exchanges the values of R1 and R2 in the
shaper, and must fail the project row ddf_coincidence.

5. Not run
==========

No layout has been drawn, so every figure is from the schematic, and no row
has been run on an extracted netlist. The shortest bench of each block was
also run at six corner crossings outside the sign-off (make crossings), and
doc/crossings.rst holds the result. Only the peaking time misses there. The behavioural model and its bench
(model_peak) are not built. Block decks run while designing are not kept in
the project. signoff/pending lists every open item.
