# written by bin/rocsize size -start design/firstcut.sizing.tcl -limit 300 -workers 8 -report reports/size_full_run.txt -winner build/size_full_winner.sizing.tcl at commit 9d0643c, evaluation 288, the least area that met every searched row, as its step drew and evaluated it with the gate bias references of the first cut's rules; do not edit
# lengths and widths in um, finger counts per device

# switch pair M1 M2
sw_w      5.51
sw_l      0.16
sw_nf     14

# switch gate bias, per side
rb_l      2.5
bsw_w     0.5
bsw_nf    4
rbsw_l    6.5

# MIM capacitors, side in um
cc_w      11.18
cc_l      15.56
cbp_w     5.18
cbp_l     15.56
cs_w      29.19
cs_l      29.19
cs_n      2

# LO buffer M3 M4 and mirror M6
buf_w     6.13
buf_l     0.15
buf_nf    4
rl_l      4.18
ref_w     1.0
ref_nf    2
rref_l    10.0
rbb_l     8.5
cin_w     9.25
cin_l     15.56
rt_l      10.0
