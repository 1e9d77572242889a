* ==============================================================================
* margins_hier.spice  Small core as the schematic hierarchy
* ==============================================================================
.subckt test_amp inp inn out vbn vdd vss
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 24 uA
XMinp out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMload out out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRz out comp vss sky130_fd_pr__res_high_po w=0.69 l=20
XMdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends test_amp

.subckt test_switch a b on on_b vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends test_switch

.subckt ibas_core in out ddf3 vbn vdd vss
Xstage1 vref in s1out vbn vdd vss test_amp
Xav3 s1out out out vbn vdd vss test_amp
Xsw1 s1out in ddf3_d ddf3_b vdd vss test_switch
XC1a in s1out sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
.ends ibas_core
