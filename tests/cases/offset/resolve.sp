resolve time of the sense amplifier at 1 mV of input, both signs, with DOUT already holding the answer
xdut inp inn sae out outb dout vdd vss senseamp
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vdd - 0.25 + dv / 2}
vinn inn 0 {vdd - 0.25 - dv / 2}
vsae sae 0 pwl(0 0 1n 0 1.05n {vdd})
.param dv=1m
.param held=1
* $&vdd would find the node vdd once an analysis has run
.csparam top={vdd}
.ic v(dout)={vdd * held} v(xdut.doutb)={vdd - vdd * held}

.control
foreach case 1 0
  if $case = 1
    alterparam dv = 1m
  else
    alterparam dv = -1m
  end
  alterparam held = $case
  reset
  tran 5p 15n
  let separation = abs(v(out) - v(outb))
  let limit = 0.9 * top
  meas tran resolved when separation = $&limit rise = 1
  meas tran sae_half when v(sae) = 0.9 rise = 1
  let resolve = resolved - sae_half
  print resolve
  * both outputs high at once, and DOUT's furthest excursion from the answer it holds
  let both = (v(out) + v(outb) - separation) / 2
  let both_high = vecmax(both)
  print both_high
  if $case = 1
    let dout_excursion = top - vecmin(v(dout))
  else
    let dout_excursion = vecmax(v(dout))
  end
  print dout_excursion
end
.endc
.end
