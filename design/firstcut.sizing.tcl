# written by bin/rocsize firstcut design/firstcut.sizing.tcl; do not edit
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.0
sw_l      0.15
sw_nf     14

# switch gate bias, per side
rb_l      2.5
bsw_w     0.5
bsw_nf    8
rbsw_l    3.0

# MIM capacitors, side in um
cc_w      22.0
cc_l      22.0
cbp_w     13.5
cbp_l     13.5
cs_w      30.0
cs_l      30.0
cs_n      2

# LO buffer M3 M4 and mirror M6
buf_w     5.0
buf_l     0.15
buf_nf    4
rl_l      4.5
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     8.5
cin_w     12.0
cin_l     12.0
rt_l      10.0
