word line high with both bit lines high, bitcell9t
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vrwl rwl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

* each storage node is forced through a resistor that the other sweep opens to 1e15 ohm
vforce_q force_q 0 0
rforce_q force_q q 1
vforce_qb force_qb 0 {vdd}
rforce_qb force_qb qb 1e15

.nodeset v(q)=0 v(qb)={vdd}
.param vdd=1.8
.csparam top={vdd}

.control
* the inverter onto QB: its threshold, and the low level it holds while its input is at VDD
dc vforce_q 0 $&top 1m
meas dc qb_threshold when v(qb)=v(q)
let qb_low = v(qb)[length(v(qb)) - 1]
alter rforce_q 1e15
alter rforce_qb 1
* the inverter onto Q, the same two figures
dc vforce_qb 0 $&top 1m
meas dc q_threshold when v(q)=v(qb)
let q_low = v(q)[length(v(q)) - 1]
* a state survives while its low node stays under the threshold of the inverter it drives
* the first sweep's figures live in its own plot, dc1
let margin_q_low = (dc1.qb_threshold - q_low) * 1000
let margin_q_high = (q_threshold - dc1.qb_low) * 1000
if margin_q_low < margin_q_high
  let margin_mv = margin_q_low
else
  let margin_mv = margin_q_high
end
print q_low dc1.qb_low dc1.qb_threshold q_threshold
print margin_q_low margin_q_high
print margin_mv
.endc
.end
