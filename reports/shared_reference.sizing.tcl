# written by bin/rocsize size -limit 200 -workers 7 -start reports/size_second_start.sizing.tcl at commit 59928d2, evaluation 117, the least area that met every searched row when the run was stopped by hand after 119 evaluations; do not edit
# the committed sizing of commit c0aeff5, kept as the sizing that bin/rocsize bias gave its per-side gate bias
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.19
sw_l      0.16
sw_nf     14

# switch gate bias
rb_l      2.5
bsw_w     0.42
rbsw_l    30.0

# MIM capacitors, side in um
cc_w      17.8
cc_l      22.23
cs_w      29.22
cs_l      29.22
cs_n      2

# LO buffer M3 M4 and mirror M6
buf_w     6.1
buf_l     0.15
buf_nf    6
rl_l      3.48
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     5.5
cin_w     9.44
cin_l     22.23
rt_l      10.0
