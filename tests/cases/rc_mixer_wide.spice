* stand-in mixer with a first-order IF response, corner 1/(2 pi 1 kohm 0.1 pF) = 1591.5 MHz, above the top tone
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
* open-circuit differential IF, no load on the ports
EIF sense VSS IF_P IF_N 1
RIF sense held 1k
CIF held VSS 0.1p

* multiplier with its own LO
VLO lo VSS sin(0 1 915meg)
BRF RF VSS v = v(held) * v(lo)
.ends mixer
