# written by bin/rocsize bias reports/shared_reference.sizing.tcl design/mixer.sizing.tcl, the gate bias references of the first cut's rules on the sizing written by bin/rocsize size -limit 200 -workers 7 -start reports/size_second_start.sizing.tcl at commit 59928d2, evaluation 117, the least area that met every searched row when the run was stopped by hand after 119 evaluations; do not edit
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.19
sw_l      0.16
sw_nf     14

# switch gate bias, per side
rb_l      2.5
bsw_w     0.5
bsw_nf    6
rbsw_l    4.0

# MIM capacitors, side in um
cc_w      13.79
cc_l      28.67
cbp_w     4.56
cbp_l     28.67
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
cin_w     7.3
cin_l     28.67
rt_l      10.0
