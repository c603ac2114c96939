* lower sideband tone above an upper sideband tone at RF
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
VUSB RF MID sin(0 10m 925meg)
VLSB MID VSS sin(0 20m 905meg)
.ends mixer
