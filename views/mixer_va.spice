* mixer as its Verilog-A model, with the parameters of one corner from views/mixer_va.lib
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
NMIXER VDD VSS LO_P LO_N IF_P IF_N RF mixer_va
.ends mixer
