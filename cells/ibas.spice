* ==============================================================================
* ibas.spice  IBAS channel, with and without loop break points
* ==============================================================================
* ibas_open brings each feedback loop out as a pair of nets (amplifier side,
* load side). ibas joins every pair. The loop benches use ibas_open and put
* their probe between one pair.

.subckt ibas_open in out csagain csafb s1out s1load avout avload a3fb refdrive refload ddf3 tlong vddi vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias vbn vcn vbp vcp vref refdrive refload vddi vdd vss ibas_bias
Xcsa in csaout csagain csafb vbn vcn vbp vcp vddi vdd vss ibas_csa
Xpz csaout shin vss ibas_pz
Xshaper shin out ddf3 tlong vref s1out s1load avout avload a3fb vbn vbp vdd vss ibas_shaper

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Estimates for the routing between blocks, not drawn devices.
Cwcsaout csaout vss 20f
Cwshin   shin   vss 20f
Cwvref   vref   vss 50f
Cwvbn    vbn    vss 50f
Cwvcn    vcn    vss 30f
Cwvbp    vbp    vss 50f
Cwvcp    vcp    vss 30f

.ends ibas_open

.subckt ibas in out ddf3 tlong vddi vdd vss
Xchannel in out gain gain s1 s1 av av out ref ref ddf3 tlong vddi vdd vss ibas_open
.ends ibas
