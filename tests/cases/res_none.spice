* schematic with no resistor
.subckt bias VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
.ends bias
