* ==============================================================================
* ibas_stage1_amp.spice  Class-AB rail-to-rail amplifier for shaper stage 1
* ==============================================================================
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
