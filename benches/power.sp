* ==============================================================================
* power.sp  Quiescent supply power of the channel
* ==============================================================================
.include cells/ibas_shaper.spice
.include cells/ibas.spice

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 ibas
Cdet  in 0 5p
Cload out 0 2p

.control
save i(vdd) v(vdd)
op

* Idle current from a transient, because a failed .op quietly turns into one
tran 10n 10u 5u
let last = length(time) - 1
let charge = integ(i(vdd))
let idle = charge[last] / (time[last] - time[0])
if ( idle > 0 )
  echo "power.sp: supply current has the wrong sign"
  quit 1
end
let mw = -idle * v(vdd)[last] * 1000
echo "mw = $&mw"
.endc

.end
