* series RC on every port, with a supply draw so the deck's supply has a load
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
RLP LO_P lo_p_mid 120
CLP lo_p_mid VSS 2p
RLN LO_N lo_n_mid 80
CLN lo_n_mid VSS 3p
RRF RF rf_mid 30
CRF rf_mid VSS 5p
RIP IF_P if_p_mid 200
CIP if_p_mid VSS 100p
RIN IF_N if_n_mid 200
CIN if_n_mid VSS 100p
RDD VDD VSS 1.8k
.ends mixer
