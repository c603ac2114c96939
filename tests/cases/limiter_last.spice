* cubic limiter whose 1 dB point lies 0.4 dB of IF power below the last p1db step, 12 dB above Pin = -7 - G
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
.param k=0.25 c=0.007749512
BX x VSS v = v(IF_P, IF_N)
VLO lo VSS sin(0 1 915meg)
BRF RF VSS v = k * (v(x) - c * v(x) * v(x) * v(x)) * v(lo)
RLO LO_P LO_N 100
.ends mixer
