IBAS Stage-1 loop gain
* ==============================================================================
* stab_stage1.sp  Stage-1 loop gain by double injection
* ==============================================================================

.include cells/ibas_shaper.spice
.include cells/ibas.spice

* ------------------------------------------------------------------------------
* Channel with the loop open at s1out
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Cdet  in  0 5p
Cload out 0 2p
Xdut in out csagain csagain s1out s1load av av vdd 0 ibas_open

Vinj s1load s1out dc 0 ac 0
Iinj 0 s1out dc 0 ac 0

* ------------------------------------------------------------------------------
* Middlebrook double injection
* ------------------------------------------------------------------------------
.control
save v(s1out) v(s1load) i(vinj) v(xdut.vref)

* An operating point that failed would go on as a transient one, so the run
* stops here unless the amplifier output rests within 50 mV of vref.
op
let offset = abs(v(s1out) - v(xdut.vref))
if offset < 0.05

  * series voltage, then shunt current
  alter @vinj[acmag] = 1
  ac dec 40 10 1e9
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1e9

  let tv = -ac1.v(s1out)/ac1.v(s1load)
  let ti = (1 + i(vinj))/(-i(vinj))
  let returned = (tv*ti - 1)/(tv + ti + 2)

  * A loop that is not negative feedback above unity gain at the first point
  * gets no margin, because its phase would pass for one offset by 180 degrees.
  let start = real(returned[0])

  * worst margin over every downward unity crossing
  let mag = db(returned)
  let phase = 180/pi*cph(returned)
  let count = length(mag)
  let margin = 1000
  let found = 0
  let k = 1
  while k < count
    if mag[k-1] >= 0
      if mag[k] < 0
        let share = mag[k-1]/(mag[k-1] - mag[k])
        let candidate = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
        let found = 1
        if candidate < margin
          let margin = candidate
        end
      end
    end
    let k = k + 1
  end

  if found > 0
    if start > 1
      echo "pm_deg = $&margin"
    end
  end
end
.endc

.end
