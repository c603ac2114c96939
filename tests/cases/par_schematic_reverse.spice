* two resistors between the same nets, the long one first
.subckt pair A B VSS
XP2 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.0
XP1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.0
.ends pair
