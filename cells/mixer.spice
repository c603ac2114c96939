* written by bin/rocsize netlist design/mixer.sizing.tcl cells/mixer.spice from the committed sizing; do not edit
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
XM1 RF G1 IF_P VSS sky130_fd_pr__nfet_01v8 L=0.16 W=77.14 nf=14
XM2 RF G2 IF_N VSS sky130_fd_pr__nfet_01v8 L=0.16 W=77.14 nf=14
XMD1 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=5.51 nf=1
XMD2 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=5.51 nf=1
XRB1 G1 VB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRB2 G2 VB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5
XRBS1 VDD VB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRBS2 VDD VB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XMB1 VB1 VB1 IF_P VSS sky130_fd_pr__nfet_01v8 L=0.16 W=2 nf=4
XMB2 VB2 VB2 IF_N VSS sky130_fd_pr__nfet_01v8 L=0.16 W=2 nf=4
XMDB1 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB2 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB3 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB4 IF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB5 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB6 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB7 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XMDB8 IF_N VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.16 W=0.5 nf=1
XCBP1 VB1 IF_P sky130_fd_pr__cap_mim_m3_1 W=5.18 L=15.56
XCBP2 VB2 IF_N sky130_fd_pr__cap_mim_m3_1 W=5.18 L=15.56
XCC1 G1 BUF_N sky130_fd_pr__cap_mim_m3_1 W=11.18 L=15.56
XCC2 G2 BUF_P sky130_fd_pr__cap_mim_m3_1 W=11.18 L=15.56
XCSP1 IF_P VSS sky130_fd_pr__cap_mim_m3_1 W=29.19 L=29.19
XCSN1 IF_N VSS sky130_fd_pr__cap_mim_m3_1 W=29.19 L=29.19
XCSP2 IF_P VSS sky130_fd_pr__cap_mim_m3_1 W=29.19 L=29.19
XCSN2 IF_N VSS sky130_fd_pr__cap_mim_m3_1 W=29.19 L=29.19
XRT1 LO_P VSS VSS sky130_fd_pr__res_high_po_5p73 L=10.0
XRT2 LO_N VSS VSS sky130_fd_pr__res_high_po_5p73 L=10.0
XCI1 GB_P LO_P sky130_fd_pr__cap_mim_m3_1 W=9.25 L=15.56
XCI2 GB_N LO_N sky130_fd_pr__cap_mim_m3_1 W=9.25 L=15.56
XRBB1 GB_P VBBUF VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.5
XRBB2 GB_N VBBUF VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.5
XM3 BUF_P GB_P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=24.52 nf=4
XM4 BUF_N GB_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=24.52 nf=4
XMD3 BUF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.13 nf=1
XMD4 BUF_P VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.13 nf=1
XRL1 VDD BUF_P VSS sky130_fd_pr__res_high_po_1p41 L=4.18
XRL2 VDD BUF_N VSS sky130_fd_pr__res_high_po_1p41 L=4.18
XM6 VBBUF VBBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XRREF VDD VBBUF VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.0
.ends mixer
