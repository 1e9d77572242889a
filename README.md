# IBAS

IBAS is a charge-sensitive readout channel for an industrial gamma-spectroscopy
chip, built on SKY130 at 1.8 V. It takes the negative charge of one CdZnTe
detector pixel (2 fC to 80 fC on 5 pF) and gives a negative-going
semi-Gaussian pulse whose height is proportional to the charge, at 500 ns
peaking time. The shaper is a delayed dissipative feedback (DDF) stage, whose
resistive feedback is taken after a delay and a gain of e/2, so its own
thermal noise stays small for the capacitance it uses. It runs as a
second-order DDF with a passive output pole (the default mode) or, with the
input ddf3 high, as a third-order DDF with the output pole and a small
positive-feedback capacitor Cx inside the loop. With the input tlong high,
either order runs at a 1 us peaking time on a resistor set of its own. A
unity-gain buffer Av3 drives the output in every mode.

## 1. Blocks

The channel contains five blocks. Each is a hand-written SPICE subcircuit
under cells/, and the DDF shaper core is also drawn (layout/ibas_core.tcl).

```
          Cf, Rf (10 segments)                                       C1       R1a (default) / R1b (ddf3)
      +-----||---/\/\/\-----+                        +--------------||--------------+
      |                     |                         |                              |
in ---+--[M1 folded cascode]+--[follower]-Cc||Rpz--Rx-+-[stage 1]-R2-+-[Av2]-R3a-R3b-+-[Av3]--+-- out
      |   (M1 on vddi)                                               |               |        |
    5 pF                                                       C2 + Cx (Cx to out   C3       |
  detector (returns to vddi)                                    in ddf3)                      |
                                                                      \___ ibas_core (drawn) __/
             [ibas_bias: beta multiplier, start-up, bias lines, vref replica (M1 copy on vddi)] --> every block
```

The cells are listed in the table below.

| Cell        | Contents                                                                      |
|-------------|-------------------------------------------------------------------------------|
| ibas_csa    | PMOS-input folded-cascode charge amplifier (M1 on vddi), Cf, segmented Rf, low-Vt follower |
| ibas_pz     | Cc with Rpz across it, series Rx                                              |
| ibas_core   | drawn DDF core: stage-1, Av2 and Av3 amplifiers, C1, C2 with Cx, R1a, R1b, R2, Rfb, Rg, R3, C3, mode switches and drivers |
| ibas_shaper | ibas_core with the vref filter                                                |
| ibas_bias   | beta multiplier with start-up, bias lines, vref replica                       |
| ibas        | the channel (ibas_open with its loop break pairs joined)                      |

The ports of the channel cell ibas are listed below.

| Port | Direction | Description                                              |
|------|-----------|----------------------------------------------------------|
| in    | input     | detector anode, at vddi - Vsg(M1) (doc/levels.rst) |
| out   | output    | shaped pulse from Av3, negative-going from its baseline (doc/levels.rst), for a 1 pF to 5 pF load |
| ddf3  | input     | CMOS level on vdd, high selects the third-order DDF; a weak pull-down holds an open pin low |
| tlong | input     | CMOS level on vdd, high selects the 1 us peaking time in either order; a weak pull-down holds an open pin low |
| vddi  | supply    | quiet supply of M1 and its replica, vdd - 0.1 V to vdd + 0.1 V within 1.62 V to 1.98 V |
| vdd   | supply    | 1.62 V to 1.98 V |
| vss   | ground    | substrate and ground |

vddi feeds only M1 and the replica of M1 in the bias, sources and n-wells.
The charge amplifier holds M1's gate-source voltage, so the detector must
return to vddi, as its bias network does in every testbench. A step on vddi
then reaches the input as charge through Cf only (0.72 fC per mV at tt,
supply bench), and noise on vddi adds 5.5 e- of ENC per nV/sqrt(Hz)
(noise bench, which carries 10 nV/sqrt(Hz) on vddi).

The mode inputs are static and are set before acquisition.

## 2. Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen
and KLayout, Python 3 with its venv module, and `signoff`, the project's
sign-off tool. Every make target first installs the packages of
requirements.txt into a virtual environment under build/venv, because
Debian's own python3 refuses packages installed beside it, and runs the
benches' scripts from there. Only the last line of a `signoff run`, when it
reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failing item
is on signoff/pending. The layout of the core is built from its script by
`make layout`, which every target below runs first, and no layout or
extraction file is kept in the repository.

One pulse through the channel at typical (the main job), whose 40 fC and
80 fC pulses are drawn into build/pulse.png:

    make pulse

The tests (measurement code, then the whole sign-off of every configuration
in signoff/ at three corners):

    make test

`make levels` writes the level table doc/levels.rst, `make crossings` the
corner crossings doc/crossings.rst, `make layout-png` the layout picture
doc/ibas_core_layout.png, `make curves` the typical curves doc/curve_*.png
from the bench folders of the last `make test`, and
`make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner (add
`AT=mode_ddf3=1` for the third-order mode).
`make spectrum` and `make dr-sweep` rerun the model bench at the three
corners and record a Cs-137 and Am-241 spectrum through the model
(doc/spectrum.rst) and its dynamic range against shaper capacitance and
peaking time (doc/dr_sweep.rst).

## 3. Results

Every figure below comes from one `signoff run signoff/ibas.toml` (make
test), at the three corners of the specification: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
85 C, resistors and capacitors low). In that run the shaper core is simulated
from the corrected extraction of layout/ibas_core.tcl (Magic, capacitance
only, less the MIM overlap described below) and the other blocks from their
schematics. signoff's table names such a run
"schematic", and its notes list the cells that have no layout. model_peak
compares the behavioural model (model/, from block runs of the same netlist
at the same corner) with the transistors at 40 fC. The baseline row is the
3-sigma spread about the mean of 30 fixed-seed mismatch samples at tt, given
as its low and high ends. Only the rows of the specification are listed here.
The project's own rows, the model's figures beside the transistor figures and
the model's parameters are in the datasheet, doc/datasheet.rst.

<!-- results: generated by scripts/results_table.py (make results) -->

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|-----|-------|------|----|---------|--------|--------|
| gain_tt | 5.4 to 6.6 | mV/fC | 6.254 |  |  | met |
| gain | 4.5 to 7.5 | mV/fC | 6.254 | 5.528 | 7.114 | met |
| enc | at most 400 | e- rms | 299.4 | 282.4 | 304.5 | met |
| dynamic_range | at least 1248 |  | 1668 | 1768 | 1640 | met |
| dynamic_range_stretch | at least 1600 |  | 1668 |  |  | met (stretch) |
| shaper_noise_share | at most 10 | % | 13.46 | 14.4 | 12.9 | missed (stretch) |
| inl | at most 1 | % FS | 0.3098 | 0.2924 | 0.2915 | met |
| peaking_time | 425 to 575 | ns | 497.2 | 615.3 | 390.2 | missed |
| tail | at most 1 | % of peak | 0.001042 | 0.03088 | 0.06538 | met |
| undershoot | at most 1 | % of peak | 0.001405 | 0.04419 | 0 | met |
| baseline | -40 to 40 | mV | -14.8 / 11.73 |  |  | met |
| power | at most 2 | mW | 1.805 |  |  | met |
| csa_phase_margin | at least 60 | deg | 78.54 | 75.62 | 80.41 | met |
| stage1_phase_margin | at least 60 | deg | 71.25 | 71.56 | 71.15 | met |
| av2_phase_margin | at least 60 | deg | 65.85 | 75.7 | 62.82 | met |
| startup_current | at least 1 | uA | 10.15 | 6.339 | 16.31 | met |
| startup_time | at most 20 | us | 0.6999 | 0.9459 | 0.4181 | met |
| model_peak | at most 3 | % | 0.4677 | 0.2318 | 0.9817 | met |

<!-- end of results -->

The rows that are not met are listed in signoff/pending with their reasons.
The peaking time follows the kit's RC corners and cannot hold 500 ns +/-15%
at ss_cold and ff_hot together without trim (doc/failures.rst, Section 1,
and the three records under doc/attempts). Magic counts the m4-over-m3
overlap of every MIM device beside the kit's model, which already holds it,
so `make extraction` draws each MIM size alone, reads that overlap (32.12 fF
on the 18.9 um unit) and takes it off every device of the extracted core.
Every row is judged on that corrected netlist. The rows of the other three
modes (ddf3, tlong, and ddf3 with tlong) are listed in
doc/characteristics.rst. In the 1 us modes the tail 5 us after a full-scale
pulse is out of reach at ss_cold, where the RC corner leaves about 4% of the
peak (three records under doc/attempts).

The drawn core (signoff/ibas_core.toml, kind analog) passes DRC in KLayout
and Magic and LVS, and its figures are listed below.

<!-- core: generated by scripts/results_table.py (make results) -->

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|-----|-------|------|----|---------|--------|--------|
| core_phase_margin | at least 60 | deg | 71.25 | 71.56 | 71.15 | met |

The core takes 250,040 um2, and its corrected extraction holds 5,582 fF of wiring capacitance.

<!-- end of core -->

## 4. Documents

| Document               | Contents                                                  |
|------------------------|-----------------------------------------------------------|
| doc/datasheet.rst      | datasheet: ports, conditions, characteristics per corner, requirements, curves, layout, limits |
| doc/characteristics.rst | every row and the model's figures and parameters per corner (make results) |
| doc/spectrum.rst       | Cs-137 and Am-241 spectrum through the model at three corners (make spectrum) |
| doc/dr_sweep.rst       | dynamic range against shaper capacitance and peaking time, DDF and classical (make dr-sweep) |
| doc/levels.rst         | node levels, headroom and device margins at three corners (make levels) |
| doc/verification.rst   | testbenches, measurement methods and bench times          |
| doc/crossings.rst      | shortest benches at eight corner crossings (make crossings) |
| doc/design_review.rst  | findings of the plan reviews, their fixes and coverage    |
| doc/failures.rst       | design failures met, with cause and fix                   |
| doc/attempts/          | the recorded attempts at the peaking time and at the 5 us tail of the 1 us modes |
| doc/ibas_core_layout.png | picture of the drawn core (make layout-png)             |
| doc/curve_*.png        | typical pulses and output noise at three corners (make curves) |
| signoff/pending        | every row, part and fault not met or not built yet        |
