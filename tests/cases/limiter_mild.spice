* cubic limiter compressed by about 0.5 dB at the last p1db step
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
.param k=0.25 c=0.003635635
BX x VSS v = v(IF_P, IF_N)
VLO lo VSS sin(0 1 915meg)
BRF RF VSS v = k * (v(x) - c * v(x) * v(x) * v(x)) * v(lo)
RLO LO_P LO_N 100
.ends mixer
