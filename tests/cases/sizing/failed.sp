hold bench that calls a subcircuit no file defines
xdut bl blb rbl wl rwl q qb vdd vss no_such_cell
vvdd vdd 0 {vdd}
.control
op
.endc
.end
