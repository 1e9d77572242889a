* ==============================================================================
* ibas_av2_amp.spice  Class-AB rail-to-rail amplifier for the Av2 stage
* ==============================================================================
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
