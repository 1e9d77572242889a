# IBAS

IBAS is a charge-sensitive readout channel for an industrial gamma-spectroscopy
chip, built on SKY130 at 1.8 V. It takes the negative charge of one CdZnTe
detector pixel (2 fC to 80 fC on 5 pF) and gives a negative-going
semi-Gaussian pulse whose height is proportional to the charge, at 500 ns
peaking time. The shaper is a second-order delayed dissipative feedback (DDF)
stage, whose resistive feedback is taken after a delay and a gain of e/2, so its
own thermal noise stays small for the capacitance it uses.

## 1. Blocks

The channel contains five blocks, each a hand-written SPICE subcircuit under
cells/.

```
          Cf, Rf (10 segments)
      +-----||---/\/\/\-----+                        C1
      |                     |             +----------||----------+
in ---+--[M1 folded cascode]+--[follower]-+-Cc||Rpz--Rx--+--[stage 1]--R2--+--[Av2]--+--R3--+-- out
      |                                                  |                 C2        |      C3
    5 pF                                                 +--------------R1-----------+
  detector
             [ibas_bias: beta multiplier, start-up, bias lines, vref replica] --> every block
```

The cells are listed in the table below.

| Cell            | Contents                                                          |
|-----------------|-------------------------------------------------------------------|
| ibas_csa        | PMOS-input folded-cascode charge amplifier, Cf, segmented Rf, low-Vt follower |
| ibas_pz         | Cc with Rpz across it, series Rx                                  |
| ibas_shaper     | DDF core: stage 1 with C1 and R1, R2 and C2, Av2 stage, R3 and C3, vref filter |
| ibas_stage1_amp | class-AB amplifier of stage 1                                      |
| ibas_av2_amp    | amplifier of the Av2 stage                                        |
| ibas_bias       | beta multiplier with start-up, bias lines, vref replica           |
| ibas            | the channel (ibas_open with its loop break pairs joined)          |

## 2. Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with
the packages of requirements.txt, and `signoff`, the project's sign-off tool.
Only the last line of a `signoff run`, when it reads SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that every failing item is on signoff/pending.

One pulse through the channel at typical (the main job):

    make pulse

The tests (measurement code, then the whole sign-off at three corners):

    make test

`make levels` writes the level table doc/levels.rst, and
`make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner.

## 3. Results

RESULTS
