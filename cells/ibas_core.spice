* ==============================================================================
* ibas_core.spice  Drawn DDF shaper core, its amplifiers and mode switches
* ==============================================================================
* The core is drawn as one cell (layout/ibas_core.tcl), so this file holds its
* amplifiers, switches and drivers as well. Each loop leaves the core and
* comes back on its own port (s1out to s1load, avout to avload, out to the
* Av3 feedback input a3fb). The level above joins each pair, and the loop
* benches open one pair with their probe.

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
XRcasb vdd casb vss sky130_fd_pr__res_high_po w=0.35 l=87   $ 87 kOhm x 5 uA = 0.44 V, Msrc keeps 100 mV at ss_cold, where the bias halves, and Mcas at ff_hot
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
* The stage-1 topology with a second input pair. An NMOS and a PMOS pair
* work side by side, the PMOS pair's drains going straight into the mirror
* nodes, so the input reaches vref - 0.65 V at every corner. Cbat and Rbat
* make the output PMOS gate quasi-floating. Every current comes from a
* reference of its own, the one Av3 uses, so the pair gm and with it the
* amplifier delay hold over the corners. With the global vbn and vbp the
* current halved at ss_cold and the delay moved from 1.2 ns to 14 ns.

.subckt ibas_av2_amp inp inn out vbp vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Msu feeds a little current from vbp, so the zero-current state cannot hold.
XMref1  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=12    l=2    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 3.5 uA at tt
XMref2  pbias  nbias  rref   vss  sky130_fd_pr__nfet_01v8_lvt  w=8.4   l=2    ad=2.436 as=2.436 pd=17.38 ps=17.38     $ 0.7 x Mref1, as in Av3
XRref   rref   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=50                                                $ 24 kOhm
XMref3  pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8      w=9     l=2    ad=2.61 as=2.61 pd=18.58 ps=18.58
XMref4  nbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8      w=9     l=2    ad=2.61 as=2.61 pd=18.58 ps=18.58
XMsu    nbias  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 0.15 uA start-up current

* ------------------------------------------------------------------------------
* NMOS input pair and tail
* ------------------------------------------------------------------------------
XMtailn tailn  nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=84    l=2    ad=24.36 as=24.36 pd=168.58 ps=168.58   $ 7 x Mref1, 24 uA
XMinn   fold1  inn    tailn  vss  sky130_fd_pr__nfet_01v8_lvt  w=40    l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58       $ low density keeps the tail up at the lowest input
XMinp   fold2  inp    tailn  vss  sky130_fd_pr__nfet_01v8_lvt  w=40    l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* PMOS input pair and tail
* ------------------------------------------------------------------------------
* At the baseline the pair has little headroom, so its share of the gm falls
* from about a quarter at ff_hot to nothing at ss_cold.
XMtailp tailp  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8      w=42    l=2    ad=12.18 as=12.18 pd=84.58 ps=84.58     $ 16 uA
XMpinn  mirror inn    tailp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58       $ body on vdd for drain headroom at ff_hot
XMpinp  gaten  inp    tailp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
XMsrc1  fold1  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8      w=63    l=2    ad=18.27 as=18.27 pd=126.58 ps=126.58   $ 7 x Mref3, 24 uA, 12 uA folds
XMsrc2  fold2  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8      w=63    l=2    ad=18.27 as=18.27 pd=126.58 ps=126.58
XMcas1  mirror vcas   fold1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5  ad=5.8 as=5.8 pd=40.58 ps=40.58         $ carries the 12 uA fold, near the Mcasb density
XMcas2  gaten  vcas   fold2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5  ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmir1  mirror mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=12    l=6    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ fold plus PMOS half tail, low Vt for the PMOS pair
XMmir2  gaten  mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=12    l=6    ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* The drop across Rcasb is a reference current times a res_high_po, so it
* holds over the corners.
XRcasb  vdd    casb   vss         sky130_fd_pr__res_high_po w=0.35 l=185                                               $ 185 kOhm
XMcasb  vcas   vcas   casb   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58       $ replica of Mcas1
XMcasi  vcas   nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=10.5  l=2    ad=3.045 as=3.045 pd=21.58 ps=21.58     $ 3 uA

* ------------------------------------------------------------------------------
* Output PMOS bias
* ------------------------------------------------------------------------------
XMref   pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58       $ wide enough to track Mop over corners
XMrefi  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=10.5  l=2    ad=3.045 as=3.045 pd=21.58 ps=21.58     $ 3 uA
XRbat1  pref   rbat1  vss         sky130_fd_pr__res_high_po w=0.35 l=501.6                                             $ 4 x 500 kOhm, corner below the signal band
XRbat2  rbat1  rbat2  vss         sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat3  rbat2  rbat3  vss         sky130_fd_pr__res_high_po w=0.35 l=501.6
XRbat4  rbat3  gatep  vss         sky130_fd_pr__res_high_po w=0.35 l=501.6
XCbat   gatep  gaten              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                              $ 1 pF, large against the Mop gate

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XMop    out    gatep  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=55    l=1    ad=15.95 as=15.95 pd=110.58 ps=110.58   $ 11 x Mref
XMon    out    gaten  vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=15    l=1    ad=4.35 as=4.35 pd=30.58 ps=30.58       $ sinks the R3 current, saturated at vref - 0.89 V
XCc1    comp   gaten              sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 1.8 pF and 0.65 pF, the PMOS pair adds gm
XCc2    comp   gaten              sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRz     out    comp   vss         sky130_fd_pr__res_high_po w=0.69 l=16                                                $ about 8 kOhm, best margin at ff_hot with the switches on the loop

.ends ibas_av2_amp

* ------------------------------------------------------------------------------
* Av3 output buffer
* ------------------------------------------------------------------------------
* A folded cascode follower whose output is its only high-impedance node, so
* Co sets the pole and, with the load, the noise. An NMOS and a PMOS pair feed
* the same cascodes. Msw steers the NMOS tail to the PMOS pair when the input
* falls below vsw, so one pair carries the signal at a time and the gm holds
* over the swing. All currents come from a reference of its own, whose current
* follows the gm/Id of the pairs over the corners.

.subckt ibas_av3_amp inp inn out vbp vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The nfet_01v8 diode against the lvt device leaves a drop across Rref that
* rises less than kT/q, about 0.92x at ss_cold and 1.12x at ff_hot. Msu
* feeds a little current from vbp, so the zero-current state cannot hold.
XMref1   nref    nref    vss    vss    sky130_fd_pr__nfet_01v8      w=12     l=2    ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 3.4 uA at tt
XMref2   pref    nref    rref   vss    sky130_fd_pr__nfet_01v8_lvt  w=8.4    l=2    ad=2.436 as=2.436 pd=17.38 ps=17.38   $ 0.7 x Mref1, the lowest corner spread of gm
XRref    rref    vss     vss    sky130_fd_pr__res_high_po w=0.69 l=50                                                     $ 24 kOhm
XMref3   pref    pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=9      l=2    ad=2.61 as=2.61 pd=18.58 ps=18.58
XMref4   nref    pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=9      l=2    ad=2.61 as=2.61 pd=18.58 ps=18.58
XMsu     nref    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.42   l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.15 uA start-up current
XMkeep   tailp   pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=1      l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 0.1 uA, so tailp never floats

* ------------------------------------------------------------------------------
* Cascode and switch bias
* ------------------------------------------------------------------------------
* Each drop is a bias current times a res_high_po, so it holds over the
* corners. At tt Msrc keeps about 0.33 V and Msink 0.33 V at the baseline,
* and vsw sits near 0.77 V. Below vsw each cascode carries the whole Msrc
* current, 2.5 times its resting one, and Rcp and Rcn leave room for that.
* Mccp and Mccn hold the cascode gates when the tail hands over to Msw, which
* dips nref and kicks vcp through the Mcasp gates.
XRcp1    vdd     rcp1    vss    sky130_fd_pr__res_high_po w=0.35 l=86.2                                                   $ 3 x 86 kOhm
XRcp2    rcp1    rcp2    vss    sky130_fd_pr__res_high_po w=0.35 l=86.2
XRcp3    rcp2    xcp     vss    sky130_fd_pr__res_high_po w=0.35 l=86.2
XMcpb    vcp     vcp     xcp    vdd    sky130_fd_pr__pfet_01v8_lvt  w=12.8   l=0.5  ad=3.712 as=3.712 pd=26.18 ps=26.18   $ replica of Mcasp at the baseline
XMcpi    vcp     nref    vss    vss    sky130_fd_pr__nfet_01v8      w=6      l=2    ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 1.7 uA
XMcni    vcn     pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=4.5    l=2    ad=1.305 as=1.305 pd=9.58 ps=9.58     $ 1.7 uA
XMcnb    vcn     vcn     xcn    vss    sky130_fd_pr__nfet_01v8_lvt  w=1.6    l=0.5  ad=0.464 as=0.464 pd=3.78 ps=3.78     $ replica of Mcasn at the bottom of the swing
XMccp    vdd     vcp     vdd    vdd    sky130_fd_pr__pfet_01v8      w=80     l=4.5  ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 3 pF gate to vdd, inverted at every corner
XMccn    vss     vcn     vss    vss    sky130_fd_pr__nfet_01v8      w=80     l=4.5  ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 3 pF gate to vss
XRcn1    xcn     rcn1    vss    sky130_fd_pr__res_high_po w=0.35 l=84                                                     $ 2 x 84 kOhm
XRcn2    rcn1    vss     vss    sky130_fd_pr__res_high_po w=0.35 l=84
XMswi    vsw     pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=4.5    l=2    ad=1.305 as=1.305 pd=9.58 ps=9.58     $ 1.7 uA
XRsw1    vsw     rsw1    vss    sky130_fd_pr__res_high_po w=0.35 l=119                                                    $ 4 x 120 kOhm
XRsw2    rsw1    rsw2    vss    sky130_fd_pr__res_high_po w=0.35 l=119
XRsw3    rsw2    rsw3    vss    sky130_fd_pr__res_high_po w=0.35 l=119
XRsw4    rsw3    vss     vss    sky130_fd_pr__res_high_po w=0.35 l=119

* ------------------------------------------------------------------------------
* NMOS pair and current switch
* ------------------------------------------------------------------------------
* Below vsw, Msw takes the tail, and Mpcopy and Mpsink take the PMOS pair
* current off the folding sinks, so Msink is not sized for the PMOS tail as
* well. The PMOS tail is 1.45 times the NMOS tail, the ratio of their gm/Id.
XMtailn  tailn   nref    vss    vss    sky130_fd_pr__nfet_01v8      w=205    l=2    ad=59.45 as=59.45 pd=410.58 ps=410.58   $ 60 uA, sets gm/(Co + load)
XMinp    foldn   inp     tailn  vss    sky130_fd_pr__nfet_01v8_lvt  w=100    l=1.2  ad=29 as=29 pd=200.58 ps=200.58         $ 120 um2 for the offset spread, weak inversion
XMinn    foldp   inn     tailn  vss    sky130_fd_pr__nfet_01v8_lvt  w=100    l=1.2  ad=29 as=29 pd=200.58 ps=200.58
XMsw     steer   vsw     tailn  vss    sky130_fd_pr__nfet_01v8_lvt  w=140    l=1.2  ad=40.6 as=40.6 pd=280.58 ps=280.58
XMsteer  steer   steer   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=55     l=1    ad=15.95 as=15.95 pd=110.58 ps=110.58
XMtailp  tailp   steer   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=80     l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
XMpcopy  psink   steer   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=55     l=1    ad=15.95 as=15.95 pd=110.58 ps=110.58
XMpsinkd psink   psink   vss    vss    sky130_fd_pr__nfet_01v8      w=40     l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMpsink1 sinkn   psink   vss    vss    sky130_fd_pr__nfet_01v8      w=29     l=1    ad=8.41 as=8.41 pd=58.58 ps=58.58       $ half the PMOS tail
XMpsink2 sinkp   psink   vss    vss    sky130_fd_pr__nfet_01v8      w=29     l=1    ad=8.41 as=8.41 pd=58.58 ps=58.58

* ------------------------------------------------------------------------------
* PMOS pair
* ------------------------------------------------------------------------------
* The bodies sit on tailp for the lower Vsg, so the pair reaches vsw at ss_cold.
XMpinp   sinkn   inp     tailp  tailp  sky130_fd_pr__pfet_01v8_lvt  w=200    l=0.6  ad=58 as=58 pd=400.58 ps=400.58   $ same area as the NMOS pair
XMpinn   sinkp   inn     tailp  tailp  sky130_fd_pr__pfet_01v8_lvt  w=200    l=0.6  ad=58 as=58 pd=400.58 ps=400.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* Msrc carries the half tail plus 20 uA, so the cascodes keep their current
* while the output sinks the 80 fC edge in ddf3 (about 3.5 V/us at ff_hot).
XMsrc1   foldn   pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=147    l=2    ad=42.63 as=42.63 pd=294.58 ps=294.58   $ 50 uA, standard Vt and long, so a low gm for its noise
XMsrc2   foldp   pref    vdd    vdd    sky130_fd_pr__pfet_01v8      w=147    l=2    ad=42.63 as=42.63 pd=294.58 ps=294.58
XMcasp1  mirror  vcp     foldn  vdd    sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcasp2  out     vcp     foldp  vdd    sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcasn1  mirror  vcn     sinkn  vss    sky130_fd_pr__nfet_01v8_lvt  w=40     l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcasn2  out     vcn     sinkp  vss    sky130_fd_pr__nfet_01v8_lvt  w=40     l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsink1  sinkn   mirror  vss    vss    sky130_fd_pr__nfet_01v8      w=44     l=2    ad=12.76 as=12.76 pd=88.58 ps=88.58     $ long for its noise, 100 mV left on the ddf3 edge at ff_hot
XMsink2  sinkp   mirror  vss    vss    sky130_fd_pr__nfet_01v8      w=44     l=2    ad=12.76 as=12.76 pd=88.58 ps=88.58

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------
XCo1   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 15 x 0.726 pF = 10.9 pF, the C1 unit
XCo2   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo3   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo4   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo5   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo6   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo7   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo8   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo9   out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo10  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo11  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo12  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo13  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo14  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCo15  out vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

.ends ibas_av3_amp

* ------------------------------------------------------------------------------
* Transmission gate and mode driver
* ------------------------------------------------------------------------------
* Low-threshold devices, so the gate conducts across the whole signal range
* at 1.62 V. The switches of the R1 strings sit at the virtual ground, where
* the pfet alone is well on.
.subckt ibas_switch a b on off vdd vss
XMn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ on near vss and vref at ff_hot
XMp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ about 1 kOhm at vref, under 1% of R1
.ends ibas_switch

* Switch unit of the resistor sections. The R2 and R3 nodes swing 0.4 V to
* 0.5 V with the pulse and pass mid-supply, where at ss_cold the unit peaks
* near 0.6 kOhm against 0.25 kOhm at vref. Units are placed in parallel where
* a section needs less.
.subckt ibas_short a b on off vdd vss
XMn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ carries the bottom of the swing
XMp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ carries the rest level near vref
.ends ibas_short

* An open pin is held low, so it selects the default mode. The two inverters
* give both gate levels of every switch.
.subckt ibas_mode_driver pin low high vdd vss
XMpull pin vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ a few uA, weak against any driver
XMn1 low  pin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 low  pin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 high low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 high low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ibas_mode_driver

* ------------------------------------------------------------------------------
* DDF core
* ------------------------------------------------------------------------------
* tlong scales the shaper resistors and keeps every capacitor. The amplifier
* delays count half as much at 1 us, so the four modes are four sets of
* values, each fitted in its own mode, and no section is a fixed multiple of
* another. Sections added by tlong are shorted in the 500 ns modes.
*
* The tlong section of R2 and of R3 is switched in by one ibas_short and
* shorted by two in parallel. The section about doubles its string, so each
* path then takes the same share of its string in its own mode, and the
* spread of the switches over corners and swing largely cancels in the
* peaking ratio.
.subckt ibas_core in s1out s1load avout avload a3fb out ddf3 tlong vreff vref vbn vbp vdd vss

* Mode drivers
Xdrv3 ddf3  ddf3_b  ddf3_d  vdd vss ibas_mode_driver
Xdrvl tlong tlong_b tlong_d vdd vss ibas_mode_driver

* Stage 1: transimpedance with C1 and R1
Xstage1 vreff in s1out vbn vbp vdd vss ibas_stage1_amp

XC1a in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 x 0.726 pF = 2.903 pF, equal units with C2
XC1b in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1c in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1d in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* ------------------------------------------------------------------------------
* R1a, default order
* ------------------------------------------------------------------------------
* R1a from the Av2 stage in the default order and R1b from Av3 in ddf3, both
* of the drawn unit. Each joins the virtual ground through its own switch,
* and its tlong section sits between the string and that switch, so neither
* switch carries any swing. R1a*C1/(R2*C2) = 6 rather than 4*Av2 puts the
* poles of the loop, with its amplifier delay, on top of each other.
XR1a1  avload r1a1  vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ 6 x 36.7 kOhm, R1a*C1 = 639 ns
XR1a2  r1a1   r1a2  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a3  r1a2   r1a3  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a4  r1a3   r1a4  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a5  r1a4   r1a5  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a6  r1a5   r1a   vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a7  r1a    r1a7  vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ tlong section, 6 units and a trim, R1a = 457.5 kOhm
XR1a8  r1a7   r1a8  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a9  r1a8   r1a9  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a10 r1a9   r1a10 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a11 r1a10  r1a11 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a12 r1a11  r1a12 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a13 r1a12  r1al  vss sky130_fd_pr__res_high_po w=0.69 l=35.85  $ 17.4 kOhm, sets the coincidence in tlong
Xsw1al r1a    r1al  tlong_b tlong_d vdd vss ibas_short
Xsw1a  r1al   in    ddf3_b  ddf3_d  vdd vss ibas_switch

* ------------------------------------------------------------------------------
* R1b, third order
* ------------------------------------------------------------------------------
XR1b1  out    r1b1  vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ 9 x 36.7 kOhm, R1b*C1 = 3*tau*Av2
XR1b2  r1b1   r1b2  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b3  r1b2   r1b3  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b4  r1b3   r1b4  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b5  r1b4   r1b5  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b6  r1b5   r1b6  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b7  r1b6   r1b7  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b8  r1b7   r1b8  vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b9  r1b8   r1b   vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b10 r1b    r1b10 vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ tlong section, 9 units and a trim, R1b = 677 kOhm
XR1b11 r1b10  r1b11 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b12 r1b11  r1b12 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b13 r1b12  r1b13 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b14 r1b13  r1b14 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b15 r1b14  r1b15 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b16 r1b15  r1b16 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b17 r1b16  r1b17 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b18 r1b17  r1b18 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1b19 r1b18  r1bl  vss sky130_fd_pr__res_high_po w=0.69 l=33.5    $ 16.3 kOhm, with R2a and R3a sets the 1 us third order
Xsw1bl r1b    r1bl  tlong_b tlong_d vdd vss ibas_short
Xsw1b  r1bl   in    ddf3_d  ddf3_b  vdd vss ibas_switch

* ------------------------------------------------------------------------------
* R2 and C2
* ------------------------------------------------------------------------------
* In ddf3 the fourth C2 unit is Cx, its bottom plate moved from vss to the
* Av3 output, so alpha_x = Av2*Cx/(C2 + Cx) = 0.34. With the amplifier delays
* in the loop, the R2 that holds the two default poles together is 12% too
* long for three coincident poles, so R2b is shorted in ddf3. At 1 us the
* difference nearly vanishes: R2b stays in and the short R2d is shorted
* instead. Each of these shorts is a pair of gates in series, one from each
* driver, each gate two units. The gate that closes alone in a mode sits on
* the stage-1 output side, where its channel capacitance does not lengthen
* R2*C2.
XR2b   s1load r2b  vss sky130_fd_pr__res_high_po w=0.69 l=9.87    $ 5.2 kOhm, shorted in ddf3
Xsw2b1 s1load r2u  tlong_b tlong_d vdd vss ibas_short
Xsw2b2 s1load r2u  tlong_b tlong_d vdd vss ibas_short
Xsw2b3 r2u    r2b  ddf3_d  ddf3_b  vdd vss ibas_short
Xsw2b4 r2u    r2b  ddf3_d  ddf3_b  vdd vss ibas_short
XR2d   r2b    r2q  vss sky130_fd_pr__res_high_po w=0.69 l=6.0     $ 3.3 kOhm, shorted in ddf3 with tlong
Xsw2d1 r2b    r2s  ddf3_d  ddf3_b  vdd vss ibas_short
Xsw2d2 r2b    r2s  ddf3_d  ddf3_b  vdd vss ibas_short
Xsw2d3 r2s    r2q  tlong_d tlong_b vdd vss ibas_short
Xsw2d4 r2s    r2q  tlong_d tlong_b vdd vss ibas_short
Xsw2t  r2q    r2e  tlong_d tlong_b vdd vss ibas_short
XR2c1  r2e    r2c1 vss sky130_fd_pr__res_high_po w=0.69 l=41.42   $ tlong section, 2 x 20.0 kOhm
XR2c2  r2c1   r2c  vss sky130_fd_pr__res_high_po w=0.69 l=41.42
Xsw2l  r2q    r2c  tlong_b tlong_d vdd vss ibas_short
Xsw2m  r2q    r2c  tlong_b tlong_d vdd vss ibas_short
XR2a   r2c    v2   vss sky130_fd_pr__res_high_po w=0.69 l=55.0    $ 26.4 kOhm, R2 = 34.9, 29.7, 74.9 and 71.6 kOhm

XC2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 units, same as C1
XC2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCx  v2 cxb sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
Xswxg cxb vss ddf3_b ddf3_d vdd vss ibas_switch
Xswxo cxb out ddf3_d ddf3_b vdd vss ibas_switch

* Av2 stage, gain 1 + Rfb/Rg
Xav2 v2 avneg avout vbp vdd vss ibas_av2_amp

XRfb avload avneg vss sky130_fd_pr__res_high_po w=0.69 l=76.76   $ one R1 unit, 36.7 kOhm, Av2 = 1.37 puts the extracted poles together
XRg  avneg  vref  vss sky130_fd_pr__res_high_po w=0.69 l=211.21  $ 100 kOhm, returns to the unfiltered vref

* ------------------------------------------------------------------------------
* R3, C3 and Av3
* ------------------------------------------------------------------------------
* R3b is shorted in ddf3, where the pole moves inside the loop at 2/3 of its
* passive value, and R3d as well in ddf3 with tlong. R3a comes first, so no
* switch sits on the Av2 output, where the channel capacitance of a closed
* gate cost up to 17 degrees of phase margin at ff_hot. The R3d pair closes
* next to the C3 end only in ddf3 with tlong, and its ddf3 gate, closed alone
* in the 500 ns ddf3 mode, sits on the R3c side, away from C3.
XR3a   avload r3q  vss sky130_fd_pr__res_high_po w=0.69 l=5.5     $ 3.1 kOhm, R3 = 23.3, 15.3, 50.0 and 29.8 kOhm
Xsw3t  r3q    r3e  tlong_d tlong_b vdd vss ibas_short
XR3c   r3e    r3c  vss sky130_fd_pr__res_high_po w=0.69 l=55.5    $ tlong section, 26.7 kOhm
Xsw3l  r3q    r3c  tlong_b tlong_d vdd vss ibas_short
Xsw3m  r3q    r3c  tlong_b tlong_d vdd vss ibas_short
XR3d   r3c    r3   vss sky130_fd_pr__res_high_po w=0.69 l=24.85   $ 12.2 kOhm, shorted in ddf3 with tlong
Xsw3p1 r3c    r3s  ddf3_d  ddf3_b  vdd vss ibas_short
Xsw3p2 r3c    r3s  ddf3_d  ddf3_b  vdd vss ibas_short
Xsw3q1 r3s    r3   tlong_d tlong_b vdd vss ibas_short
XR3b   r3     v3   vss sky130_fd_pr__res_high_po w=0.69 l=15.86   $ 8.0 kOhm, shorted in ddf3
Xsw3   r3     v3   ddf3_d  ddf3_b  vdd vss ibas_short

XC3a v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 12 x 0.726 pF = 8.71 pF, the C1 unit, sets the pole alone behind Av3
XC3b v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3c v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3d v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3e v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3f v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3g v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3h v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3i v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3j v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3k v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC3l v3 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

Xav3 v3 a3fb out vbp vdd vss ibas_av3_amp

.ends ibas_core
