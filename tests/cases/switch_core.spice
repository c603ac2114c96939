* switch core of cells/mixer.spice at the committed sizing, copied for the ideal-drive run; netlist-3.1 holds it to the netlist
.subckt switch_core VDD VSS BUF_P BUF_N IF_P IF_N RF
XM1 RF G1 IF_P VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12
XM2 RF G2 IF_N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12
XMD1 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.0 nf=1
XMD2 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.0 nf=1
XRB1 G1 VB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRB2 G2 VB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRBS1 VDD VB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=30.0
XRBS2 VDD VB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=30.0
XMB1 VB1 VB1 IF_P VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=6
XMB2 VB2 VB2 IF_N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=6
XMDB1 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB2 VB1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB3 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB4 VB1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB5 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB6 VB2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB7 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMDB8 VB2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XCBP1 VB1 IF_P sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5
XCBP2 VB2 IF_N sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5
XCC1 G1 BUF_N sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0
XCC2 G2 BUF_P sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0
XCSP1 IF_P VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0
XCSN1 IF_N VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0
XCSP2 IF_P VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0
XCSN2 IF_N VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0
.ends switch_core
