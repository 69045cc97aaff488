* bitcell9t at the sizes of its loop-broken copy, so that both methods measure one cell
.subckt bitcell9t BL BLB RBL WL RWL Q QB VDD VSS
xpu_q_top xq QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpu_q_bottom Q QB xq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpd_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xpu_qb_top xqb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpu_qb_bottom QB Q xqb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpd_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xaccess_q BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xaccess_qb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xread RBL QB RWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bitcell9t
