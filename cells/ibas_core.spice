* ==============================================================================
* ibas_core.spice  Drawn DDF shaper core and its two amplifiers
* ==============================================================================
* The core is drawn as one cell (layout/ibas_core.tcl), so this file holds its
* two amplifiers as well. The amplifier outputs leave the core and come back
* on their own ports (s1out to s1load, avout to out). The level above joins
* each pair, and the loop benches open one pair with their probe.

* ------------------------------------------------------------------------------
* Stage-1 amplifier
* ------------------------------------------------------------------------------
* The output PMOS gate is a quasi-floating gate. Cbat couples it to the NMOS
* gate, so both output devices move in push-pull, and Rbat holds its DC level
* at the Mref mirror. Its class-AB action starts above about 60 kHz.

.subckt ibas_stage1_amp inp inn out vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ 60 uA at 2 uA/um
XMinn fold1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ low Vt fits the high input level, wide for gm and noise
XMinp fold2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* Each source carries the whole half tail plus the fold. The output can then
* sink the C1 current of a full-scale pulse without starving one cascode.
XMsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 60 uA at 0.5 uA/um, 30 uA folds
XMsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMcas1 mirror vcas fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ carries the 30 uA fold at the Mcasb density
XMcas2 gaten vcas fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMmir1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ long for low gm and flicker noise, saturated at ff_hot
XMmir2 gaten mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Rcasb sets the drop across the current sources Msrc1 and Msrc2.
XRcasb vdd casb vss sky130_fd_pr__res_high_po w=0.35 l=70   $ 70 kOhm x 5 uA = 0.35 V
XMcasb vcas vcas casb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ replica of Mcas1
XMcasi vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 5 uA

* ------------------------------------------------------------------------------
* Output PMOS bias
* ------------------------------------------------------------------------------
XMref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ wide enough to track Mop over corners
XMrefi pref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA
XRbat1 pref rbat1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6   $ 4 x 500 kOhm, corner below the signal band
XRbat2 rbat1 rbat2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat3 rbat2 rbat3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat4 rbat3 gatep vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XCbat gatep gaten sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, large against the Mop gate

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XMop out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=41 l=1 ad=11.89 as=11.89 pd=82.58 ps=82.58   $ 8 x Mref, 30 uA quiescent
XMon out gaten vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ carries the Mop current, sinks the C1 current
XCc comp gaten sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF Miller
XRz out comp vss sky130_fd_pr__res_high_po w=0.69 l=6   $ about 3 kOhm, moves the zero to the left

.ends ibas_stage1_amp

* ------------------------------------------------------------------------------
* Av2 amplifier
* ------------------------------------------------------------------------------
* Same topology as ibas_stage1_amp at 80 uA. Cbat and Rbat make the output
* PMOS gate quasi-floating, so the output pushes and pulls above about 60 kHz.

.subckt ibas_av2_amp inp inn out vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 24 uA at 2 uA/um
XMinn fold1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ low density keeps the tail up at the lowest input
XMinp fold2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
XMsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 24 uA at 0.5 uA/um, 12 uA folds
XMsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMcas1 mirror vcas fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ carries the 12 uA fold, near the Mcasb density
XMcas2 gaten vcas fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmir1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ long, low gm and flicker noise
XMmir2 gaten mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Rcasb sets the drop across the current sources Msrc1 and Msrc2.
XRcasb vdd casb vss sky130_fd_pr__res_high_po w=0.35 l=120   $ 120 kOhm x 3 uA = 0.36 V
XMcasb vcas vcas casb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ replica of Mcas1
XMcasi vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 3 uA

* ------------------------------------------------------------------------------
* Output PMOS bias
* ------------------------------------------------------------------------------
XMref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ wide enough to track Mop over corners
XMrefi pref vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 3 uA
XRbat1 pref rbat1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6   $ 4 x 500 kOhm, corner below the signal band
XRbat2 rbat1 rbat2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat3 rbat2 rbat3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat4 rbat3 gatep vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XCbat gatep gaten sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, large against the Mop gate

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XMop out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58   $ 11 x Mref
XMon out gaten vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ carries the Mop current, sinks the R3 current
XCc comp gaten sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3   $ 1.3 pF Miller
XRz out comp vss sky130_fd_pr__res_high_po w=0.69 l=20   $ about 10 kOhm, zero placed on the output pole

.ends ibas_av2_amp

* ------------------------------------------------------------------------------
* DDF core
* ------------------------------------------------------------------------------
.subckt ibas_core in s1out s1load avout out vreff vref vbn vbp vdd vss

* Stage 1: transimpedance with C1 and R1
Xstage1 vreff in s1out vbn vbp vdd vss ibas_stage1_amp

XC1a in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 x 0.726 pF = 2.903 pF, equal units with C2
XC1b in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1c in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1d in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* R1 is six units and R2 one unit of the same drawn segment. R1*C1/(R2*C2)
* = 6 rather than 4*Av2 puts the poles of the loop, with its amplifier
* delay, on top of each other. The unit is set on the extracted core, whose
* wiring adds about 5% to C1 and C2.
XR1a out r1a vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ 6 x 36.7 kOhm, R1*C1 = 639 ns
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1d r1c r1d vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1e r1d r1e vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1f r1e in  vss sky130_fd_pr__res_high_po w=0.69 l=76.76

* Delay R2*C2
XR2 s1load v2 vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ one unit, 36.7 kOhm, R2*C2 = 106 ns

XC2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 units, same as C1
XC2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2d v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* Av2 stage, gain 1 + Rfb/Rg
Xav2 v2 avneg avout vbn vbp vdd vss ibas_av2_amp

XRfb out avneg vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ one R1 unit, 36.7 kOhm, Av2 = 1.37 puts the extracted poles together
XRg avneg vref vss sky130_fd_pr__res_high_po w=0.69 l=211.21  $ 100 kOhm, returns to the unfiltered vref

.ends ibas_core
