no_vector: a deck that writes a vector it lacks
RLOAD rf 0 50
VRF rf 0 sin(0 1 925meg)
.control
tran 25p 10n
wrdata out.dat v(missing)
.endc
.end
