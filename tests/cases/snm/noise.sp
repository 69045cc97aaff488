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

* one copy holds Q = 0 and one Q = VDD, and each noise source pushes its inverter's input toward a flip
xlow bl blb rbl wl rwl low_q low_qb low_gq low_gqb vdd vss bitcell9t_open
vnoise_low_q low_qb low_gq 0
vnoise_low_qb low_gqb low_q 0
.nodeset v(low_q)=0 v(low_qb)={vdd}

xhigh bl blb rbl wl rwl high_q high_qb high_gq high_gqb vdd vss bitcell9t_open
vnoise_high_q high_gq high_qb 0
vnoise_high_qb high_q high_gqb 0
.nodeset v(high_q)={vdd} v(high_qb)=0

.control
op
if v(low_q) >= v(low_qb) | v(high_q) <= v(high_qb)
  echo "failed: a copy lost its state with no noise"
  quit 1
end
alter vnoise_low_q dc = $&top
alter vnoise_low_qb dc = $&top
alter vnoise_high_q dc = $&top
alter vnoise_high_qb dc = $&top
op
if v(low_q) < v(low_qb) | v(high_q) > v(high_qb)
  echo "failed: a copy kept its state under noise of VDD"
  quit 1
end
destroy all

* one copy is searched while the other has no noise, because when both were searched together the copy
* with the larger margin flipped along with the other
* each op hides the vectors of the last, so the bounds are kept in variables
alter vnoise_high_q dc = 0
alter vnoise_high_qb dc = 0
set kept = 0
set lost = $&top
repeat 20
  let middle = ($kept + $lost) / 2
  set noise = $&middle
  alter vnoise_low_q dc = $noise
  alter vnoise_low_qb dc = $noise
  op
  if v(low_q) < v(low_qb)
    set kept = $noise
  else
    set lost = $noise
  end
  destroy
end
echo "kept_low = $kept"
echo "lost_low = $lost"

alter vnoise_low_q dc = 0
alter vnoise_low_qb dc = 0
set kept = 0
set lost = $&top
repeat 20
  let middle = ($kept + $lost) / 2
  set noise = $&middle
  alter vnoise_high_q dc = $noise
  alter vnoise_high_qb dc = $noise
  op
  if v(high_q) > v(high_qb)
    set kept = $noise
  else
    set lost = $noise
  end
  destroy
end
echo "kept_high = $kept"
echo "lost_high = $lost"
.endc
.end
