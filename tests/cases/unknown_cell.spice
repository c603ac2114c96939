* mixer built on a cell that no netlist defines
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
X1 RF VSS nocell
.ends mixer
