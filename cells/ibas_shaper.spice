* ==============================================================================
* ibas_shaper.spice  Second-order DDF shaper with output pole
* ==============================================================================
* The amplifier outputs leave the cell and come back on their own ports
* (s1out to s1load, avout to avload). The channel joins each pair, and the
* loop benches open one pair with their probe.

.subckt ibas_shaper in out vref s1out s1load avout avload vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
XRref1 vref rref vss sky130_fd_pr__res_high_po w=0.35 l=501.6   $ 2 x 500 kOhm, filters the bias noise
XRref2 rref vreff vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XCref vreff vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56        $ 10 pF, sqrt(kT/C) small at the output

* ------------------------------------------------------------------------------
* DDF core
* ------------------------------------------------------------------------------
Xcore in s1out s1load avout avload vreff vref vbn vbp vdd vss ibas_core

* ------------------------------------------------------------------------------
* Output pole R3*(C3 + 2 pF load)
* ------------------------------------------------------------------------------
XR3 avload out vss sky130_fd_pr__res_high_po w=0.69 l=43.58   $ 21.05 kOhm, 211 ns evens the peaking-time miss at the RC corners
XC3 out vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1          $ 8 pF, with the 2 pF next-stage load

.ends ibas_shaper
