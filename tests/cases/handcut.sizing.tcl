# the hand first cut, kept as the fixture of tests worked on its values
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.0
sw_l      0.15
sw_nf     12

# switch gate bias, per side: the fingers and the bypass by the first cut's
# rules, Rbsw at the hand cut's length
rb_l      2.5
bsw_w     0.5
bsw_nf    6
rbsw_l    30.0

# MIM capacitors, side in um
cc_w      20.0
cc_l      20.0
cbp_w     11.5
cbp_l     11.5
cs_w      30.0
cs_l      30.0
cs_n      2

# LO buffer M3 M4 and mirror M6
buf_w     5.0
buf_l     0.15
buf_nf    6
rl_l      4.0
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     3.0
cin_w     15.0
cin_l     15.0
rt_l      10.0
