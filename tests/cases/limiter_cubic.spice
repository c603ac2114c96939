* cubic limiter: rf = k (x - c x^3) sin(2 pi 915 MHz t) with x = v(IF_P) - v(IF_N)
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
.param k=0.25 c=0.1274
BX x VSS v = v(IF_P, IF_N)
VLO lo VSS sin(0 1 915meg)
BRF RF VSS v = k * (v(x) - c * v(x) * v(x) * v(x)) * v(lo)
RLO LO_P LO_N 100
.ends mixer
