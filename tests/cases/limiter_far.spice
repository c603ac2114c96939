* cubic limiter whose 1 dB point lies 7 dB of IF power above the first p1db step at Pin = -7 - G
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
.param k=0.25 c=0.02236197
BX x VSS v = v(IF_P, IF_N)
VLO lo VSS sin(0 1 915meg)
BRF RF VSS v = k * (v(x) - c * v(x) * v(x) * v(x)) * v(lo)
RLO LO_P LO_N 100
.ends mixer
