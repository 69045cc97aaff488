hold bench whose control loop never ends
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t
vvdd vdd 0 {vdd}
vvss vss 0 0
.control
let count = 0
while count >= 0
  let count = count + 1
end
.endc
.end
