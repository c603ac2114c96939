* ideal commutating mixer whose two bias nodes charge from 0 V towards 1.8 V with 100 and 200 ns
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
S1 RF IF_P LO_P LO_N switch
S2 RF IF_N LO_N LO_P switch
.model switch sw vt=0 vh=0 ron=1n roff=1e9
VSTEP step VSS pulse(0 1.8 0 1p 1p 1 2)
RV1 step VB1 100k
CV1 VB1 VSS 1p
RV2 step VB2 200k
CV2 VB2 VSS 1p
RDD VDD VSS 1.8k
.ends mixer
