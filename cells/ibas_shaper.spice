* ==============================================================================
* ibas_shaper.spice  DDF shaper core with its reference filter
* ==============================================================================
* The amplifier outputs leave the cell and come back on their own ports
* (s1out to s1load, avout to avload, out to a3fb). The channel joins each
* pair, and the loop benches open one pair with their probe.

.subckt ibas_shaper in out ddf3 tlong vref s1out s1load avout avload a3fb vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
XRref1 vref rref vss sky130_fd_pr__res_high_po w=0.35 l=501.6   $ 2 x 500 kOhm, filters the bias noise
XRref2 rref vreff vss sky130_fd_pr__res_high_po w=0.35 l=501.6
XCref vreff vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56        $ 10 pF, sqrt(kT/C) small at the output

* ------------------------------------------------------------------------------
* DDF core
* ------------------------------------------------------------------------------
Xcore in s1out s1load avout avload a3fb out ddf3 tlong vreff vref vbn vbp vdd vss ibas_core

.ends ibas_shaper
