* bias slice for the resistor check
.subckt bias VDD VSS IN OUT
XRB1 G1 VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRB2 G2 VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRBSW VDD VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=30.0
XRL VDD OUT VSS sky130_fd_pr__res_high_po_1p41 L=4.0
XRG IN VSS sky130_fd_pr__res_generic_po W=1.0 L=5.0
XMB VB VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM1 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
XM2 OUT G2 IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
.ends bias
