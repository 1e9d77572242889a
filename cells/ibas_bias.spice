* ==============================================================================
* ibas_bias.spice  Beta-multiplier bias, cascode lines and vref replica
* ==============================================================================

.subckt ibas_bias vbn vcn vbp vcp vref refdrive refload vddi vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* The core current multiplies the mismatch of its PMOS mirror about three
* times, so that mirror is long and large and vbp comes from a diode of its
* own at the length of the PMOS sources that it feeds.
XMn1 core  core  vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ 10 uA
XMn2 pcore core  rs  vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ four times Mn1
XMp1 core  pcore vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ mirror into Mn1, wide for a low Vsg
XMp2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ leaves Mn2 its Vds at 1.62 V
XRs  rs    vss   vss     sky130_fd_pr__res_high_po w=1.41 l=45                                $ sets 10 uA at tt

XMn4 vbp   core  vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ copy of Mn1, 10 uA
XMp4 vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ vbp reference at 0.5 uA/um

* vbn comes from a diode of its own, so that the charging current of the
* filters on vbn never reaches the core and slows its start-up.
XMp3 vbn   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ 10 uA into the vbn diode
XMn3 vbn   vbn   vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ vbn reference, 10 uA at 2 uA/um

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up is on whenever the core is off, so start-up never depends on the
* ramp rate. Once the core runs, Msd holds kick near vss and the pull-up is
* nearly off.
XMsu  kick  core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ weak pull-up, nearly off once the core runs
XMsd  kick  core vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ outruns the pull-up once the core runs
XMsi  pcore kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ pulls the core mirror gate down from the zero state

* ------------------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------------------
* vcn sits one cascode Vgs above the drop that the folding sink should see.
* The replica has the 5 um fingers and the current density of the charge
* amplifier cascode. Rcn is of the same material as Rs, so its drop follows
* the core overdrive and with it the Vdsat of the sink over the corners
* (0.22 V at ss_cold, 0.50 V at ff_hot). The drop is held near 2.5 times
* that Vdsat, which leaves the fold node between the limits of the sink and
* of the cascode at 1.62 V with the resistors low.
XMpcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ 10 uA
XMncn vcn vcn xcn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ cascode replica at 0.5 uA/um
XRcn  xcn vss vss     sky130_fd_pr__res_high_po w=0.69 l=72                                       $ 0.34 V at 10 uA, tt

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
* The cascode and its replica are low-Vt devices, so vcp stays near 0.6 V at
* ss_cold and leaves Mncp in saturation. Rcp sets the Vsd of the PMOS load.
XMncp vcp core vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ copy of Mn1, 10 uA
XMpcp vcp vcp xcp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode replica at 1 uA/um
XRcp  vdd xcp vss     sky130_fd_pr__res_high_po w=0.69 l=75                                          $ 0.36 V at 10 uA, tt

* ------------------------------------------------------------------------------
* vref replica
* ------------------------------------------------------------------------------
* A scaled copy of the charge amplifier core, every device at its own current
* density and drain voltage, with its gain node tied to its input. The tie
* is made by the channel (refdrive to refload), so that the loop can be
* opened. The cascode branch runs at 5 uA rather than 1 uA, so that its
* devices have the 5 um fingers of the charge amplifier cascodes. The sink
* takes its gate from a copy of the charge amplifier's sink diode. The
* follower is an exact copy of the charge amplifier's follower.
* The replica of M1 sits on vddi in its own n-well, as M1 does.
XMr1   rfold refload vddi vddi sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ M1 at 0.5 uA/um
XMrsk  rfold rvbsink vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=4 nf=3 ad=6.53 as=6.53 pd=45.58 ps=45.58 $ folding sink at 0.67 uA/um, 15 uA
XMrcn  refdrive vcn   rfold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ NMOS cascode at 0.5 uA/um, 5 uA
XMrld  rpl   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ PMOS load at 0.5 uA/um
XMrcp  refdrive vcp   rpl   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ PMOS cascode at 1 uA/um
XMrsp  rvbsink vbp     vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 10 uA into the sink diode
XMrsd  rvbsink rvbsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of the charge amplifier's sink diode
XCr    refdrive vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ 1 pF, dominant pole of the replica loop

XMrsf  vss  refdrive vref vref sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58       $ exact copy of the charge amplifier follower, 60 uA
XMrsfi vref vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58     $ 60 uA, 1/gm near 1.7 kOhm
XCref  vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                  $ 2 pF decoupling

.ends ibas_bias
