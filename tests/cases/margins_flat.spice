* ==============================================================================
* margins_flat.spice  Small core as Magic extracts it, renumbered devices
* ==============================================================================
* X0, X2 and X3 are judged, X4 is a dummy, X5 to X9 touch a mode net, X11
* is idle in margins_flat.log, and the last two devices of the file lie
* outside the core.

* ibas_core, extracted by Magic
.subckt ibas_core in s1out avout out vbn vbp ddf3 tlong vdd vss
X0 vdd vbp xav2_fold2 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X1 xstage1_comp xstage1_gaten sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
X2 xstage1_tail in xstage1_fold1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58
+ as=1.45 ps=10.29 w=10 l=1
X3 xav3_out xav3_inp xav3_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1.5
X5 r1b ddf3_b in vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 in ddf3_d r1b vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 ddf3_b ddf3 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=0.15
X8 tlong vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=0.42 l=20
X9 tlong_d tlong_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X10 s1load v2 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X11 xav2_mirror xav2_mirror vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
Cw0 avneg v2 2.38204e-15
Cw1 ddf3_b vss 1.2e-15
.ends ibas_core

* ibas_bias
.subckt ibas_bias vbn vbp vdd vss
X0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
.ends ibas_bias
