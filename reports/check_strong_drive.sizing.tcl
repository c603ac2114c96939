# written by ::rocsize::sizing::write from design/mixer.sizing.tcl (evaluation 117 of the second search run) with cc_w and cc_l 30, buf_nf 16, rl_l 1.6, rbsw_l 45 and rb_l 4, the widest compression margin of 22 variants of that sizing evaluated, for the comparison of the search's compression point with p1db; do not edit
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.19
sw_l      0.16
sw_nf     14

# switch gate bias
rb_l      4.0
bsw_w     0.42
rbsw_l    45.0

# MIM capacitors, side in um
cc_w      30.0
cc_l      30.0
cs_w      29.22
cs_l      29.22
cs_n      2

# LO buffer M3 M4 and mirror M6
buf_w     6.1
buf_l     0.15
buf_nf    16
rl_l      1.6
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     5.5
cin_w     9.44
cin_l     22.23
rt_l      10.0
