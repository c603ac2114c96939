# evaluation 16 of the first search run, the best it found, as its report lists it;
# the start of the second search run
sw_w      5.32
sw_l      0.16
sw_nf     14
rb_l      2.5
bsw_w     0.42
rbsw_l    30.0
cc_w      20.93
cc_l      20.93
cs_w      30.0
cs_l      30.0
cs_n      2
buf_w     5.32
buf_l     0.15
buf_nf    6
rl_l      3.72
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     5.5
cin_w     14.5
cin_l     14.5
rt_l      10.0
