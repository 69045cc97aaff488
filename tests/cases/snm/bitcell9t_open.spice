* bitcell9t with the loop broken, where GQ drives the gates of the inverter onto Q and GQB those of the inverter onto QB
.subckt bitcell9t_open BL BLB RBL WL RWL Q QB GQ GQB VDD VSS
xpu_q_top xq GQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpu_q_bottom Q GQ xq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpd_q Q GQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xpu_qb_top xqb GQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpu_qb_bottom QB GQB xqb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpd_qb QB GQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xaccess_q BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xaccess_qb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xread RBL QB RWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bitcell9t_open
