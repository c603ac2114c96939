* upper sideband with a second LO harmonic at RF
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
VUSB RF MID sin(0 20m 925meg)
VLO2 MID VSS sin(0 2m 1830meg)
.ends mixer
