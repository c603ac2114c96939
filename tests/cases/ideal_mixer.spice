* ideal commutating mixer
.subckt mixer VDD VSS LO_P LO_N IF_P IF_N RF
S1 RF IF_P LO_P LO_N switch
S2 RF IF_N LO_N LO_P switch

* ron below 1n shifts the gain as the on-off ratio nears double precision
.model switch sw vt=0 vh=0 ron=1n roff=1e9

* supply draw, 1 mA at 1.8 V
RDD VDD VSS 1.8k
.ends mixer
