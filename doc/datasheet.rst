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
uses. With the input ddf3 high the shaper becomes a third-order DDF, with
the output pole inside the loop and a positive-feedback capacitor Cx. A
unity-gain buffer Av3 drives the output in both modes, so the peaking time
does not follow the next stage's load. A beta-multiplier bias with start-up
feeds every block and makes the shaper reference vref from replicas of the
input device and the follower.

The channel is drawn in the figure below. The shaper core (ibas_core: the
stage-1, Av2 and Av3 amplifiers, C1, C2 with Cx, R1a, R1b, R2, Rfb, Rg, R3,
C3, the mode switches and their drivers) is laid out, and the other blocks
are schematics.

::

            Cf, Rf (10 segments)                                       C1       R1a (default) / R1b (ddf3)
        +-----||---/\/\/\-----+                        +--------------||--------------+
        |                     |                         |                              |
  in ---+--[M1 folded cascode]+--[follower]-Cc||Rpz--Rx-+-[stage 1]-R2-+-[Av2]-R3a-R3b-+-[Av3]--+-- out
        |   (M1 on vddi)                                               |               |        |
      5 pF                                                       C2 + Cx (Cx to out   C3       |
    detector (returns to vddi)                                    in ddf3)                      |
                                                                        \___ ibas_core (drawn) __/
               [ibas_bias: beta multiplier, start-up, bias lines, vref replica (M1 copy on vddi)]

2. Ports
========

The ports of the channel cell ibas are listed in the table below.

=====  =========  ===================================================================
Port   Direction  Description
=====  =========  ===================================================================
in     input      detector anode, resting at vddi - Vsg(M1) (0.78 V at tt)
out    output     shaped pulse from Av3, negative-going from its baseline (1.23 V at tt)
ddf3   input      mode input, CMOS level on vdd, weak pull-down (Section 3.1)
tlong  input      high selects the 1 us peaking time in either order, weak pull-down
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
Detector                             5 pF, negative charge (electrons flow into in), 2 fC to 80 fC
Output load                          1 pF to 5 pF, the input of the next stage (2 pF in the benches)
Supply impedance in the benches      0.1 Ohm and 1 nH on each of vdd and vddi
===================================  ====================================================

After power-up the bias settles within 0.9 us. In the default mode (ddf3
and tlong low) the output baseline is then valid, within 1 mV of its final
level, after 1.1 ms to 1.6 ms (startup bench, ready_us, ff_hot to ss_cold),
which the 200 us filter on the gate of the folding sink (4 MOhm, 50 pF) sets.
No pulse should be taken before then. With the mode inputs held high from
power-up the baseline takes longer than 1.6 ms to settle; the startup bench
runs the default mode only.

3.1 Modes
---------

Two static inputs select the shaper, as listed below. Each has a weak
pull-down in the core, so an open pin selects the default mode, and one
inverter pair in the core drives the gates of its switches. The inputs are
set before acquisition and never changed during a pulse.

=====  =======  ===================================  ===================================================
Input  Default  Low                                  High
=====  =======  ===================================  ===================================================
ddf3   low      second-order DDF, R1a from Av2,      third-order DDF, R1b from Av3, Cx from v2 to the
                Cx on vss                            Av3 output, R2b and R3b shorted
tlong  low      500 ns peaking time                  1 us peaking time, tlong sections of R1a, R1b, R2
                                                     and R3 switched in
=====  =======  ===================================  ===================================================

After a step of ddf3 in idle, the output baseline is back within 1 mV of
its new level after the times below (modes bench, signoff run, core
extracted, the larger of the rising and falling step).

=========================  ======  =======  ======
Figure                     tt      ss_cold  ff_hot
=========================  ======  =======  ======
Mode-change settling (us)  2.42    2.90     1.96
=========================  ======  =======  ======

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

Rows named with ddf3 hold the third-order mode. The output noise in the
default mode is 283 uV rms at tt, 238 uV at ss_cold and 324 uV at ff_hot
(noise bench, 1 Hz to 100 MHz, 10 nV/sqrt(Hz) on vddi). Av3, the mode
switches and the Cx path add 2.5%, 2.2% and 2.7% of that power. Supply power
is 1.73 mW at tt in both modes, of which 0.74 mW is drawn from vddi (power
bench). Every figure of this section was taken before the 1 us mode and the
rebuilt Av3, on the extraction that still counted the MIM overlap twice. The
figures of the present design, in all four modes and on the corrected
extraction, are in doc/characteristics.rst (make results).

5. Supply and detector requirements
===================================

vddi feeds only the sources and n-wells of M1 and its replica. The charge
amplifier holds M1's gate-source voltage, so the detector must return to
vddi, as its bias network does in every testbench. A voltage on vddi then
reaches the input as charge on Cf and the input's own capacitance only. The
requirements below follow from the supply and noise benches (signoff run,
the range over the three corners).

==========================================  ==============================================
Requirement                                 Value
==========================================  ==============================================
Noise on vddi in the shaper band            10 nV/sqrt(Hz), as included in every ENC figure
                                            of Section 4; each nV/sqrt(Hz) adds 5.5 e- to
                                            5.6 e- of ENC in quadrature
vddi step                                   0.64 fC to 0.81 fC at the input per mV
vddi sine of 10 mV at 1 MHz                 4.8 fC to 6.8 fC at the input
vdd step (20 ns edge)                       0.019 fC to 0.033 fC per mV
vdd sine of 10 mV at 1 MHz                  0.23 fC to 0.32 fC at the input
Detector return                             vddi, decoupled to the detector's return
Detector capacitance                        5 pF, on which every transistor figure is taken
==========================================  ==============================================

The ENC grows by about 22 e- per pF of detector capacitance between 5 pF and
10 pF (model, tt, last table of Section 4), and reaches the specification's
400 e- near 9.7 pF. The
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
noise alone. It and the sweep below were recorded on the core before the
output buffer and were not rerun for the present core. Its lines are 3.31 keV to 3.32 keV FWHM wide at tt, 3.10 keV at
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
generators (make layout). Its area and the wiring capacitance of its
corrected extraction are in the README (signoff run signoff/ibas_core.toml). Left to right it holds the stage-1 amplifier, the
C1/C2 array, the resistor bank, the Av2 amplifier, R3, the C3 array and Av3
with its output capacitor, over and under one routing channel. C1, C2 and Cx
are eight 18.9 um MIM units in one common-centroid array with a ring of
dummies, and C3 and the Av3 output capacitor are arrays of the same unit
inside rings of dummies. R1a, R2a, R2b, R1b and Rfb are res_high_po segments
of one width side by side with end dummies. The switches and mode drivers
stand in tap rings under the channel, the R1 switches beside the
virtual-ground ends of both strings. The input pairs are interdigitated with
end dummies inside tap rings, the Av3 PMOS pair in an n-well of its own on
its tail, and vdd and vss run under 4.4 um m4 rails along the channel. The
tlong sections of R1a and R1b sit in the resistor bank at the virtual-ground
end of their strings, and the section switches stand in tap-ringed rows
under the channel beside the resistors they serve.

Magic counts the m4-over-m3 overlap above each MIM device beside the kit
model, which already holds it (32.12 fF on an 18.9 um unit extracted alone).
`make extraction` takes that overlap off every device by its drawn size, and
the corrected netlist is the one signed off. The core passes DRC in KLayout and
Magic and LVS. Antenna and density rules were not run. One extraction with
wire resistance was simulated at tt outside the sign-off (doc/verification.rst,
Section 6).

.. image:: ibas_core_layout.png

The pins of the core are labelled in its top cell, as listed below. Each
loop leaves the core on one pin and returns on the pin beside it, 1.2 um to
2 um away, and the level above joins them.

=======  =====  =================================================
Pin      Layer  Net
=======  =====  =================================================
in       m2     stage-1 virtual ground, coupling network input
s1out    m3     stage-1 output, joined to s1load outside the core
s1load   m3     C1 bottom plate and R2a
avout    m3     Av2 output, joined to avload outside the core
avload   m3     R1a, Rfb and R3a, the Av2 output as it returns
out      m3     Av3 output, R1b and the Cx switch, joined to a3fb
a3fb     m3     Av3 feedback input
ddf3     m2     third-order mode input, weak pull-down
tlong    m2     second peaking time input, weak pull-down
vreff    m2     filtered vref, stage-1 reference input
vref     m2     unfiltered vref, return of Rg
vbn      m2     NMOS bias
vbp      m2     PMOS bias
vdd      m2     supply, under an m4 rail
vss      m2     ground, under an m4 rail
v2       m2     inner net, C2 and the Av2 input, probed by the benches
v3       m2     inner net, C3 and the Av3 input, probed by the model bench
=======  =====  =================================================

8. Known limits
===============

The limits below stay open, each with its reason. They are listed in
signoff/pending.

* The peaking time is 497 ns at tt but 615 ns at ss_cold and 390 ns at
  ff_hot (pulse bench of the sign-off run, corrected extraction of the core),
  against 425 ns to 575 ns at every corner. The product of the kit's
  res_high_po and cap_mim_m3_1 spreads by 1.55:1 between those corners,
  against the 1.35:1 of the window, and no row may use trim. Three attempts
  are recorded in doc/attempts and doc/failures.rst, Section 1.
* The shaper carries 13.5%, 14.4% and 12.9% of the output noise power at tt,
  ss_cold and ff_hot (noise bench of the sign-off run), above the 10% stretch
  goal.
* Only the shaper core is drawn. The charge amplifier, the coupling network,
  the bias and the vref filter are schematics with estimated wire loads.
* In the 1 us modes the tail 5 us after 80 fC is about 4% of the peak at
  ss_cold, out of reach with coincident poles (three records under
  doc/attempts). The rows still missed in the 1 us and third-order modes are
  listed in signoff/pending with their figures.