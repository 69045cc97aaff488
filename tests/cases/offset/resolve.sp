resolve time of the sense amplifier at 1 mV of input, both signs
xdut inp inn sae out outb dout vdd vss senseamp
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vdd - 0.25 + dv / 2}
vinn inn 0 {vdd - 0.25 - dv / 2}
vsae sae 0 pwl(0 0 1n 0 1.05n {vdd})
.param dv=1m
* $&vdd would find the node vdd once an analysis has run
.csparam top={vdd}

.control
foreach difference 1m -1m
  alterparam dv = $difference
  reset
  tran 5p 15n
  let separation = abs(v(out) - v(outb))
  let limit = 0.9 * top
  meas tran resolved when separation = $&limit rise = 1
  meas tran sae_half when v(sae) = 0.9 rise = 1
  let resolve = resolved - sae_half
  print resolve
end
.endc
.end
