* ==============================================================================
* margins_signs_core.spice  One pfet and one nfet, each in both orientations
* ==============================================================================
* The reversed copies list source and drain the other way round, as Magic
* does for every second finger.

.subckt ibas_core pdrain pgate ndrain ngate vdd vss
XP    pdrain pgate vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPrev vdd    pgate pdrain vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN    ndrain ngate vss    vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNrev vss    ngate ndrain vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ibas_core
