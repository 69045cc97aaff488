driver_dc: the row driver holding its line at VDD while the line sources a given current
xdrive vdd rwl vdd vss rwl_driver
vvdd vdd 0 {vdd}
vvss vss 0 0
iline rwl 0 {line}
.param vdd=1.8
.param line=0.5m
.control
op
print v(rwl)
.endc
.end
