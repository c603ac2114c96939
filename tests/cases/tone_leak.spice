* LO leakage tone at RF
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
VLEAK RF VSS sin(0 17.8m 915meg)
.ends mixer
