IBAS bias start-up and channel ready time
* ==============================================================================
* startup.sp  Bias start-up and baseline settling after power-up
* ==============================================================================

.include cells/ibas_shaper.spice
.include cells/ibas.spice

* ------------------------------------------------------------------------------
* Channel on a ramped supply
* ------------------------------------------------------------------------------
.param ramp = 100u
Vdd  vdd 0 pwl(0 0 {ramp} {vdd})
Vss  vss 0 0
Xdut in out vdd vss ibas
Cdet in  vss 5p
Cout out vss 2p

.save v(vdd) v(out) @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]

.control
* ------------------------------------------------------------------------------
* Slow ramp, then fast ramp
* ------------------------------------------------------------------------------
tran 200n 2.5m 0 200n
alterparam ramp = 1u
reset
tran 200n 2.5m 0 200n

* ------------------------------------------------------------------------------
* Figures of each run
* ------------------------------------------------------------------------------
* A final value counts only if its signal has stopped moving over the last 10%
* of the run. Otherwise the figure of that run stays at -1 and nothing is
* printed for it.
foreach run tran1 tran2
  setplot $run
  let count  = length(time)
  let supply = v(vdd)
  let bias   = @m.xdut.xchannel.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
  let output = v(out)
  let tail   = vecmax((time le 0.9*time[count-1])*vector(count))

  let high = supply[count-1]
  let rise = vecmax((supply lt 0.9*high)*vector(count)) + 1
  let t90  = time[rise]

  let iref   = -1
  let settle = -1
  let ifinal = bias[count-1]
  if (ifinal gt 0) & (abs(ifinal - bias[tail]) le 0.005*ifinal)
    let iref   = ifinal
    let away   = vecmax((abs(bias - ifinal) gt 0.05*ifinal)*vector(count))
    let settle = time[away] - t90
    if settle lt 0
      let settle = 0
    end
  end

  let ready  = -1
  let ofinal = output[count-1]
  if abs(ofinal - output[tail]) le 0.2m
    let away  = vecmax((abs(output - ofinal) gt 1m)*vector(count))
    let ready = time[away] - t90
    if ready lt 0
      let ready = 0
    end
  end
end

* ------------------------------------------------------------------------------
* Worst of the two runs
* ------------------------------------------------------------------------------
setplot tran2
if (tran1.iref gt 0) & (tran2.iref gt 0)
  let iref_ua   = 1e6*tran1.iref
  let settle_us = 1e6*tran1.settle
  if tran2.iref lt tran1.iref
    let iref_ua = 1e6*tran2.iref
  end
  if tran2.settle gt tran1.settle
    let settle_us = 1e6*tran2.settle
  end
  echo "iref_ua = $&iref_ua"
  echo "settle_us = $&settle_us"
else
  echo "bias current still moving at the end of a run; start-up not measured"
end

if (tran1.ready ge 0) & (tran2.ready ge 0)
  let ready_us = 1e6*tran1.ready
  if tran2.ready gt tran1.ready
    let ready_us = 1e6*tran2.ready
  end
  echo "ready_us = $&ready_us"
else
  echo "output still moving at the end of a run; ready time not measured"
end
.endc

.end
