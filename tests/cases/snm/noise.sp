noise-source static noise margin of bitcell9t with the loop broken
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bitcell9t_open.spice
.temp 27
.param vdd=1.8
.csparam top={vdd}

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 0
vrwl rwl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

* one copy holds Q = 0 and one Q = VDD; each noise source pushes its inverter's input toward a flip
xlow bl blb rbl wl rwl low_q low_qb low_gq low_gqb vdd vss bitcell9t_open
vnoise_low_q low_qb low_gq 0
vnoise_low_qb low_gqb low_q 0
.nodeset v(low_q)=0 v(low_qb)={vdd}

xhigh bl blb rbl wl rwl high_q high_qb high_gq high_gqb vdd vss bitcell9t_open
vnoise_high_q high_gq high_qb 0
vnoise_high_qb high_qb high_gqb 0
.nodeset v(high_q)={vdd} v(high_qb)=0

.control
let kept_low = 0
let lost_low = top
let kept_high = 0
let lost_high = top
op
if v(low_q) >= v(low_qb) | v(high_q) <= v(high_qb)
  echo "failed: a copy lost its state with no noise"
  quit 1
end
repeat 24
  let noise_low = (const.kept_low + const.lost_low) / 2
  let noise_high = (const.kept_high + const.lost_high) / 2
  alter vnoise_low_q dc = $&noise_low
  alter vnoise_low_qb dc = $&noise_low
  alter vnoise_high_q dc = $&noise_high
  alter vnoise_high_qb dc = $&noise_high
  op
  if v(low_q) < v(low_qb)
    let const.kept_low = noise_low
  else
    let const.lost_low = noise_low
  end
  if v(high_q) > v(high_qb)
    let const.kept_high = noise_high
  else
    let const.lost_high = noise_high
  end
  destroy
end
print const.kept_low const.lost_low const.kept_high const.lost_high
.endc
.end
