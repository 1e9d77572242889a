* ==============================================================================
* ibas_pz.spice  Pole-zero cancelled coupling network
* ==============================================================================
* a: charge amplifier follower output, b: shaper virtual ground

.subckt ibas_pz a b vss

* coupling capacitor, 4 x 2.94 pF
XCc1 a mid sky130_fd_pr__cap_mim_m3_1 w=38.18 l=38.18   $ Cc = 11.75 pF, charge gain near 23 puts the gain at 6 mV/fC
XCc2 a mid sky130_fd_pr__cap_mim_m3_1 w=38.18 l=38.18
XCc3 a mid sky130_fd_pr__cap_mim_m3_1 w=38.18 l=38.18
XCc4 a mid sky130_fd_pr__cap_mim_m3_1 w=38.18 l=38.18

* pole-zero resistor
XRpz1 a rpz vss sky130_fd_pr__res_high_po w=0.35 l=188.9   $ 2 x 189 kOhm, Rpz*Cc = 4.44 us, the slow pole of the segmented Rf in the channel
XRpz2 rpz mid vss sky130_fd_pr__res_high_po w=0.35 l=188.9

* series resistor
XRx mid b vss sky130_fd_pr__res_high_po w=1.41 l=7.49    $ 2 kOhm keeps the follower out of slew, small pole with Cc

.ends ibas_pz
