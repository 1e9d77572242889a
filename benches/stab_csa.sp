IBAS charge amplifier loop gain
* ==============================================================================
* stab_csa.sp  Charge amplifier phase margin by double injection
* ==============================================================================

.include cells/ibas_shaper.spice
.include cells/ibas.spice

* ------------------------------------------------------------------------------
* Channel with the charge amplifier loop opened
* ------------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Xdut in out csagain csafb s1 s1 av av vdd vss ibas_open
Cdet in  vss 5p
Cout out vss 2p

* Both probes stay in the deck. The control block turns one on per run.
Vinj csafb csagain dc 0 ac 1
Iinj vss   csagain dc 0 ac 0

.control
* ------------------------------------------------------------------------------
* Voltage run, then current run
* ------------------------------------------------------------------------------
ac dec 40 100 10g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 100 10g

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
let tv   = -ac1.v(csagain)/ac1.v(csafb)
let ti   = (ac2.i(vinj) + 1)/(-ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain  = mag(loop)
let phase = 180/pi*cph(loop)
let freq  = real(frequency)
let count = length(gain)

* The last point at or above unity gain must lie inside the sweep, with a
* large gain and near-zero phase at its start.
let last = vecmax((gain ge 1)*vector(count))
let valid = (gain[0] gt 10) & (abs(phase[0]) lt 90) & (last lt count - 1)

if valid
  let k  = last
  let frac = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
  let margin = 180 + phase[k] + frac*(phase[k+1] - phase[k])
  let crossing = exp(ln(freq[k]) + frac*(ln(freq[k+1]) - ln(freq[k])))
  echo "pm_deg = $&margin"
  echo "unity crossing at $&crossing Hz"
else
  echo "no unity-gain crossing of the loop gain; phase margin not measured"
end
.endc

.end
