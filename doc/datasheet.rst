=================================================
IBAS charge-sensitive readout channel, datasheet
=================================================

1. Description
==============

IBAS is one readout channel for a CdZnTe gamma-spectroscopy pixel on SKY130
at 1.8 V. A folded-cascode charge amplifier with a PMOS input takes the
detector charge, a pole-zero cancelled coupling network passes it as a
current with a charge gain near 24, and a second-order delayed dissipative
feedback (DDF) shaper with an output pole turns it into a negative-going
semi-Gaussian pulse at 500 ns peaking time. The DDF takes its resistive
feedback R1 from the output of an R2C2 delay and a non-inverting gain Av2 of
e/2, so that its own thermal noise stays small for the capacitance that it
uses. A beta-multiplier bias with start-up feeds every block and makes the
shaper reference vref from replicas of the input device and the follower.

The channel is drawn in the figure below. The shaper core (ibas_core: the
stage-1 and Av2 amplifiers, C1, C2, R1, R2, Rfb and Rg) is laid out, and the
other blocks are schematics.

::

            Cf, Rf (10 segments)
        +-----||---/\/\/\-----+                        C1
        |                     |             +----------||----------+
  in ---+--[M1 folded cascode]+--[follower]-+-Cc||Rpz--Rx--+--[stage 1]--R2--+--[Av2]--+--R3--+-- out
        |   (M1 on vddi)                                   |                 C2        |      C3
      5 pF                                                 +--------------R1-----------+
    detector                                               \_________ ibas_core (drawn) ________/
               [ibas_bias: beta multiplier, start-up, bias lines, vref replica (M1 copy on vddi)]

2. Ports
========

The ports of the channel cell ibas are listed in the table below.

=====  =========  ===================================================================
Port   Direction  Description
=====  =========  ===================================================================
in     input      detector anode, resting at vddi - Vsg(M1) (0.78 V at tt)
out    output     shaped pulse, negative-going from its baseline (1.23 V at tt)
vddi   supply     quiet supply of M1 and of its replica in the bias
vdd    supply     supply of every other device
vss    ground     ground and substrate
=====  =========  ===================================================================

3. Operating conditions
=======================

Every figure of Section 4 holds over the conditions in the table below. The
three corners of the specification sit at its ends: tt (1.8 V, 27 C), ss_cold
(ss devices, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff
devices, 1.98 V, 85 C, resistors and capacitors low).

===================================  ====================================================
Condition                            Range
===================================  ====================================================
vdd                                  1.62 V to 1.98 V
vddi                                 vdd - 0.1 V to vdd + 0.1 V, within 1.62 V to 1.98 V
Temperature                          -40 C to 85 C
Detector                             5 pF, negative charge (electrons leave in), 2 fC to 80 fC
Output load                          2 pF, the input of the next stage
Supply impedance in the benches      0.1 Ohm and 1 nH on each of vdd and vddi
===================================  ====================================================

After power-up the bias settles within 0.8 us, and the input of the charge
amplifier reaches its level through Rf in 1.1 ms to 1.6 ms (startup bench,
ready_us, ff_hot to ss_cold). No pulse should be taken before then.

4. Electrical characteristics
=============================

The tables below come from one `signoff run signoff/ibas.toml` (make test),
in which the shaper core is Magic's extraction of layout/ibas_core.tcl
(capacitance only) and the other blocks are simulated from their schematics
with estimated wire loads. The behavioural model takes its parameters from
block runs of the same netlists at the same corner (model bench), and its
figures are marked as such. The baseline row is the 3-sigma spread about the
mean of 30 fixed-seed mismatch samples at tt, and the mismatch row gives the
least and largest sample.

.. include:: characteristics.rst

The output noise is 298 uV rms at tt, 251 uV at ss_cold and 343 uV at ff_hot
(noise bench, 1 Hz to 100 MHz). Of its power at tt, the charge amplifier
takes 76% (Rf 34%, the folding sink 27%, M1 11%), the supply noise allowed on
vddi 9%, the shaper 11.2% and the bias 2.2%. Supply power is 1.61 mW at tt,
of which 0.74 mW is drawn from vddi (power bench).

5. Supply and detector requirements
===================================

vddi feeds only the sources and n-wells of M1 and its replica. The charge
amplifier holds M1's gate-source voltage, so any voltage on vddi reaches the
input as charge on the detector and Cf. The requirements below follow from
the supply and noise benches.

==========================================  ==============================================
Requirement                                 Value
==========================================  ==============================================
Noise on vddi in the shaper band            at most 2 nV/sqrt(Hz), as included in every ENC
                                            figure of Section 4
vddi step                                   5.6 fC to 5.8 fC at the input per mV
vdd step (20 ns edge)                       0.016 fC to 0.029 fC per mV
vdd sine of 10 mV at 1 MHz                  0.19 fC to 0.24 fC at the input
vddi decoupling                             to the detector's return, not to vdd
Detector capacitance                        5 pF, on which every transistor figure is taken
==========================================  ==============================================

The ENC grows by about 28 e- per pF of detector capacitance between 5 pF and
10 pF (model, tt, last table of Section 4), and reaches the specification's
400 e- near 8.4 pF. The
charge amplifier's stability and rise time were simulated with 5 pF only.
Detector leakage current was not simulated. A DC input current flows through
Rf and moves the output baseline.

6. Typical curves
=================

The pulses below come from the linearity and pulse benches of the sign-off
run (core extracted), drawn by scripts/datasheet_curves.py (make curves).

.. image:: curve_pulses.png

.. image:: curve_pulse_corners.png

The output noise density at the three corners comes from the noise bench of
the same run.

.. image:: curve_noise.png

The simulated Cs-137 and Am-241 spectrum comes from the behavioural model at
each corner (make spectrum, doc/spectrum.rst), with the channel's electronic
noise alone. Its lines are 3.31 keV to 3.32 keV FWHM wide at tt, 3.10 keV at
ss_cold and 3.42 keV at ff_hot, at 59.5 keV and 661.7 keV alike.

.. image:: spectrum.png

The dynamic range against the shaper capacitance and the peaking time, for
the DDF and for a classical shaper of the same order, comes from the model
(make dr-sweep, doc/dr_sweep.rst). At equal nu the DDF gives 1.52 times the
dynamic range of the classical shaper, as Section IV of "Shaper Design in
CMOS for High Dynamic Range" states. With this design's charge amplifier
noise held, it gives only 1.02 times, because the shaper network is a small
part of the noise at the design's 6.1 pF.

.. image:: dr_sweep.png

7. Layout
=========

The shaper core is drawn by layout/ibas_core.tcl from the kit's device
generators (make layout). It measures 539.1 um by 145.4 um (78,373 um2), and
Magic extracts 1,920 fF of wiring capacitance in it. C1 and C2 are eight
18.9 um MIM units in one common-centroid array with a ring of dummies, R1,
R2 and Rfb are equal res_high_po segments with end dummies, and both input
pairs are interdigitated with end dummies inside tap rings. The core passes
DRC in KLayout and Magic and LVS (signoff run signoff/ibas_core.toml).
Antenna and density rules were not run, and wire resistance is not extracted.

.. image:: ibas_core_layout.png

The pins of the core are labelled in its top cell, as listed below.

=======  =====  =================================================
Pin      Layer  Net
=======  =====  =================================================
in       m2     stage-1 virtual ground, coupling network input
s1out    m2     stage-1 output, joined to s1load outside the core
s1load   m2     C1 bottom plate and R2
avout    m2     Av2 output, joined to out outside the core
out      m1     R1 and Rfb, the Av2 output as it returns
vreff    m2     filtered vref, stage-1 reference input
vref     m2     unfiltered vref, return of Rg
vbn      m2     NMOS bias
vbp      m2     PMOS bias
vdd      m2     supply
vss      m2     ground
v2       m2     inner net, C2 and the Av2 input, probed by the benches
=======  =====  =================================================

8. Known limits
===============

The limits below stay open, each with its reason. They are listed in
signoff/pending.

* The peaking time is 495 ns at tt but 607 ns at ss_cold and 393 ns at ff_hot
  (pulse bench, core extracted), against 425 ns to 575 ns at every corner.
  The product of the kit's res_high_po and cap_mim_m3_1 spreads by 1.55:1
  between those corners, against the 1.35:1 of the window, and no row may use
  trim. Three attempts are recorded in doc/attempts and doc/failures.rst,
  Section 1.
* The shaper carries 11.2%, 12.5% and 10.3% of the output noise power at tt,
  ss_cold and ff_hot (noise bench), above the 10% stretch goal. Most of it is
  the stage-1 amplifier and the vref filter (doc/failures.rst, Section 5).
* The behavioural model puts the peaking time 2.5% to 3.7% below the
  transistors, because it holds no delay of the shaper amplifiers (the ddf
  bench fits one of 12 ns to 28 ns). Its peak agrees within 0.6% at every
  corner.
* Only the shaper core is drawn. The charge amplifier, the coupling network,
  the bias, the vref filter and the output pole are schematics with
  estimated wire loads.
* The third-order DDF shaper and the second peaking time are not built.
