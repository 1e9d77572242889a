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
* Stage 1: transimpedance with C1 and R1
* ------------------------------------------------------------------------------
Xstage1 vreff in s1out vbn vbp vdd vss ibas_stage1_amp

XC1a in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 x 0.726 pF = 2.903 pF, equal units with C2
XC1b in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1c in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC1d in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

XR1a avload r1mid vss sky130_fd_pr__res_high_po w=0.69 l=247.41   $ 2 x 117.05 kOhm, R1*C1 = 2*tau*Av2 = 679.6 ns
XR1b r1mid in vss sky130_fd_pr__res_high_po w=0.69 l=247.41

* ------------------------------------------------------------------------------
* Delay R2*C2
* ------------------------------------------------------------------------------
XR2 s1load v2 vss sky130_fd_pr__res_high_po w=0.69 l=90.31   $ 43.06 kOhm, R2*C2 = tau/2 = 125 ns

XC2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9   $ 4 units, same as C1
XC2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2d v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* ------------------------------------------------------------------------------
* Av2 stage, gain 1 + Rfb/Rg = e/2
* ------------------------------------------------------------------------------
Xav2 v2 avneg avout vbn vbp vdd vss ibas_av2_amp

XRfb avload avneg vss sky130_fd_pr__res_high_po w=0.69 l=75.14   $ 35.91 kOhm, Rfb/Rg = e/2 - 1
XRg avneg vref vss sky130_fd_pr__res_high_po w=0.69 l=211.21     $ 100 kOhm, returns to the unfiltered vref

* ------------------------------------------------------------------------------
* Output pole R3*(C3 + 2 pF load) = tau
* ------------------------------------------------------------------------------
XR3 avload out vss sky130_fd_pr__res_high_po w=0.69 l=51.97   $ 25 kOhm
XC3 out vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1          $ 8 pF, with the 2 pF next-stage load

.ends ibas_shaper
