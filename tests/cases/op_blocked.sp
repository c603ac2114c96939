* op_blocked: operating point of the mixer with 10 nF DC blocks on both IF sides and on the RF load
.param vdd=1.8
VDD vdd 0 {vdd}
VIFP if_p_src 0 0
VIFN if_n_src 0 0
CBIP if_p_src if_p_block 10n
CBIN if_n_src if_n_block 10n
RIFP if_p_block if_p 50
RIFN if_n_block if_n 50
RLOP lo_p 0 50
RLON lo_n 0 50
CBRF rf rf_block 10n
RLOAD rf_block 0 50
XDUT vdd 0 lo_p lo_n if_p if_n rf mixer

.control
op
let if_p_dc = v(if_p)
let if_n_dc = v(if_n)
let rf_dc = v(rf)
echo "if_p_dc $&if_p_dc"
echo "if_n_dc $&if_n_dc"
echo "rf_dc $&rf_dc"
.endc
.end
