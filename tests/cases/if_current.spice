* ideal commutating mixer fed 5 uA into IF_P and 10 uA into IF_N
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
S1 RF IF_P LO_P LO_N switch
S2 RF IF_N LO_N LO_P switch
.model switch sw vt=0 vh=0 ron=1n roff=1e9
IBP VDD IF_P 5u
IBN VDD IF_N 10u
RDD VDD VSS 1.8k
.ends mixer
