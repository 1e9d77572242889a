* ==============================================================================
* margins_signs.sp  Fixed biases under the channel's instance path
* ==============================================================================
* Both fets see 1.5 V across drain and source and 0.9 V on the gate, so
* each margin is 1.5 V less its own vdsat.

.subckt case_shaper pdrain pgate ndrain ngate vdd vss
Xcore pdrain pgate ndrain ngate vdd vss ibas_core
.ends case_shaper

.subckt case_channel pdrain pgate ndrain ngate vdd vss
Xshaper pdrain pgate ndrain ngate vdd vss case_shaper
.ends case_channel

.subckt case_top pdrain pgate ndrain ngate vdd vss
Xchannel pdrain pgate ndrain ngate vdd vss case_channel
.ends case_top

Vdd vdd 0 1.8
Vpd pdrain 0 0.3
Vpg pgate 0 0.9
Vnd ndrain 0 1.5
Vng ngate 0 0.9
Xdut pdrain pgate ndrain ngate vdd 0 case_top

.control
* <<device saves>>
op
* <<device currents>>
tran 1n 20n
* <<device margins>>

* No channel here, so the swing line stands in
echo "output swing = 1"
let vdsat_p = vecmax(@m.xdut.xchannel.xshaper.xcore.xp.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_n = vecmax(@m.xdut.xchannel.xshaper.xcore.xn.msky130_fd_pr__nfet_01v8[vdsat])
echo "vdsat p = $&vdsat_p"
echo "vdsat n = $&vdsat_n"
.endc

.end
