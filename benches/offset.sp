offset of the sense amplifier, by bisection of its input difference
xdut inp inn sae out outb dout vdd vss senseamp
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vdd - 0.25 + dv / 2}
vinn inn 0 {vdd - 0.25 - dv / 2}
vsae sae 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd})

.param dv=0
.param edge=50p
.param t_sae=1n

.control
* the bracket's edges first, then 12 halvings to 0.15 mV
* SAE stays high 9 ns: on the extracted amplifier at tt the latch resolves 0.15 mV in about 3.1 ns with a time
* constant of about 0.25 ns, so a step ends over 20 time constants after it would have resolved
let edges = vector(2)
let edges[0] = 0.3
let edges[1] = -0.3
let low = -0.3
let high = 0.3
let step = 0
repeat 14
  if step < 2
    let difference = edges[step]
  else
    let difference = (low + high) / 2
  end
  alterparam dv = $&difference
  reset
  tran 10p 10n
  let last = length(v(out)) - 1
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  echo "$&difference $&out_end $&outb_end" >> steps.txt
  if step >= 2
    if out_end > outb_end
      let high = difference
    else
      let low = difference
    end
  end
  let step = step + 1
end
.endc
.end
