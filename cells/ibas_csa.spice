* ==============================================================================
* ibas_csa.spice  Charge amplifier with source follower
* ==============================================================================

.subckt ibas_csa in out gain fb vbn vcn vbp vcp vddi vdd vss

* ------------------------------------------------------------------------------
* Input and folded cascode
* ------------------------------------------------------------------------------
* Finger widths equal those of the vref replica in ibas_bias, so that both
* see the same width-dependent threshold. M1 sits in an n-well of its own on
* the quiet supply vddi, because the loop holds its source-gate voltage and
* every step on its source would reach the detector node as charge.
XM1    fold  in    vddi  vddi sky130_fd_pr__pfet_01v8 w=820 l=0.5 nf=41 ad=237.8 as=237.8 pd=1640.58 ps=1640.58 $ 410 uA at 0.5 uA/um, gm near 6 mS for the white noise
XMsink fold  vbnf  vss   vss sky130_fd_pr__nfet_01v8 w=675 l=4 nf=90 ad=195.75 as=195.75 pd=1350.58 ps=1350.58 $ 450 uA at 0.67 uA/um for a Vdsat near 0.14 V, long for its flicker noise
XMcn   gain  vcnf  fold  vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58     $ 40 uA at 0.5 uA/um, Vdsat under 0.09 V even at ff and 85 C
XMload pload vbpf  vdd   vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58       $ 40 uA at 0.5 uA/um
XMcp   gain  vcpf  pload vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ 40 uA at 1 uA/um, low Vt so that vcp leaves room for its bias
XCc    gain  vss   sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2                                                 $ 1.5 pF, keeps the fold-node pole out of the loop crossing

* ------------------------------------------------------------------------------
* Bias line filters
* ------------------------------------------------------------------------------
* The sink runs at a third of the current density of vbn, so that its Vdsat
* leaves room for the cascode when vddi is 1.62 V. It takes its gate from a
* diode of its own, fed from vbp, and vbn is not used in this cell.
XMsinkp vbsink vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 10 uA, the current of the vbn diode
XMsinkd vbsink vbsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ sink reference at 0.67 uA/um, the sink's 7.5 um fingers

* The sink mirrors its reference 45 times, and the load and the follower
* source 4 and 6 times, so their gates are filtered. The gate noise of the
* 2700 um2 sink grows with the impedance that its gate sees, so that gate
* carries 50 pF. The long resistors keep the charging current of the
* capacitors to a few percent of the bias branch at power-up.
XRbn  vbsink vbnf vss sky130_fd_pr__res_high_po w=0.35 l=4019.4  $ 4 MOhm
XCbn1 vbnf vss  sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5          $ 4 x 12.4 pF, 200 us
XCbn2 vbnf vss  sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5
XCbn3 vbnf vss  sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5
XCbn4 vbnf vss  sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5
XRbp  vbp  vbpf vss sky130_fd_pr__res_high_po w=0.35 l=10049.7   $ 10 MOhm
XCbp1 vbpf vdd  sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58        $ 2 x 3 pF to vdd, the load's source
XCbp2 vbpf vdd  sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* The fold node follows vcn and M1 turns its movement into current, so the
* cascode gates are filtered as well.
XRcn  vcn  vcnf vss sky130_fd_pr__res_high_po w=0.35 l=4019.4    $ 4 MOhm
XCcn  vcnf vss  sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58        $ 3 pF, 12 us
XRcp  vcp  vcpf vss sky130_fd_pr__res_high_po w=0.35 l=4019.4    $ 4 MOhm
XCcp  vcpf vdd  sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58        $ 3 pF to vdd, 12 us

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
XCf fb in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF, 160 mV at 80 fC

* Rf is drawn as ten segments so that its body capacitance is distributed.
XRf1  fb   rf1  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1   $ 10 x 1 MOhm
XRf2  rf1  rf2  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf3  rf2  rf3  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf4  rf3  rf4  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf5  rf4  rf5  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf6  rf5  rf6  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf7  rf6  rf7  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf8  rf7  rf8  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf9  rf8  rf9  vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRf10 rf9  in   vss sky130_fd_pr__res_high_po w=0.35 l=1004.1

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
XMsf  vss  gain out  out  sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 60 uA at 0.6 uA/um, 1/gm near 1.3 kOhm against Rx and Cc
XMsfi out  vbpf vdd  vdd  sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 60 uA at 0.5 uA/um, carries the 80 fC edge into Cc

.ends ibas_csa
