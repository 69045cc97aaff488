input device's current and transconductance through the integration, inputs equal
xdut inp inn sae out outb dout vdd vss senseamp
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vdd - 0.25}
vinn inn 0 {vdd - 0.25}
vsae sae 0 pwl(0 0 1n 0 1.05n {vdd})
.save v(sae) v(xdut.x) v(xdut.y) @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[id] @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[gm]

.control
set wr_singlescale
set wr_vecnames
tran 2p 6n
let id = @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[gm]
wrdata overdrive.txt v(sae) v(xdut.x) v(xdut.y) id gm
.endc
.end
