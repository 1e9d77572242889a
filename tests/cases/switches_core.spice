* ==============================================================================
* switches_core.spice  Core with one switch of each kind on the resistor strings
* ==============================================================================
.subckt ibas_gate a b on off vdd vss
XMn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ibas_gate

.subckt ibas_mode_driver pin low high vdd vss
XMn1 low  pin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 low  pin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 high low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 high low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ibas_mode_driver

.subckt ibas_core in out s1load avload ddf3 tlong vdd vss
Xdrv3 ddf3  ddf3_b  ddf3_d  vdd vss ibas_mode_driver
Xdrvl tlong tlong_b tlong_d vdd vss ibas_mode_driver

XR1a  avload r1a  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
Xsw1a r1a    in   ddf3_b  ddf3_d  vdd vss ibas_gate
XR1b  out    r1b  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
Xsw1b r1b    in   ddf3_d  ddf3_b  vdd vss ibas_gate

XR2   s1load r2c  vss sky130_fd_pr__res_high_po w=0.69 l=40
Xsw2l s1load r2c  tlong_b tlong_d vdd vss ibas_gate
Xsw2m s1load r2c  tlong_b tlong_d vdd vss ibas_gate
XR2a  r2c    v2   vss sky130_fd_pr__res_high_po w=0.69 l=40

XR3   avload r3   vss sky130_fd_pr__res_high_po w=0.69 l=20
XR3b  r3     v3   vss sky130_fd_pr__res_high_po w=0.69 l=20
Xsw3  r3     v3   ddf3_d  ddf3_b  vdd vss ibas_gate

Xswxo cxb    out  ddf3_d  ddf3_b  vdd vss ibas_gate
.ends ibas_core
