* Cut-down core extraction: two C1 units, a dummy, one Miller capacitor
* ibas_core, extracted by Magic
.subckt ibas_core in s1load comp gaten vss
X0 in s1load sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X1 in s1load sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X3 comp gaten sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 gaten vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
Cw0 in s1load 7.5e-14
Cw1 gaten comp 8.2e-14
Cw2 in vss 1.2e-14
Cw3 gaten vss 3.0e-15
.ends ibas_core
