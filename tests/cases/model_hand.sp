* model hand check: the switch pair of the Verilog-A model with a fixed gate drive into 50 ohm
.param vdd=1.8
.param pif_dbm=-20 plo_dbm=0 fif=10e6 flo=915e6
.param gate_bias=0.8 gate_swing=0.8

.param aif={sqrt(0.2*10**(pif_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} fif={fif} flo={flo}

VDD vdd 0 {vdd}
VIFP if_p_src 0 sin(0 {aif} {fif})
VIFN if_n_src 0 sin(0 {-aif} {fif})
RIFP if_p_src if_p 50
RIFN if_n_src if_n 50
VLOP lo_p 0 sin({gate_bias} {gate_swing} {flo})
VLON lo_n 0 sin({gate_bias} {-gate_swing} {flo})
RLOAD rf 0 50
XDUT vdd 0 lo_p lo_n if_p if_n rf mixer

.control
tran 50p 300n 0 50p
set wr_vecnames
set wr_singlescale
wrdata conv.dat v(rf) i(vdd) i(vifp) i(vifn)
echo "pif_dbm $&pif_dbm" > conv.stim
echo "plo_dbm $&plo_dbm" >> conv.stim
echo "fif $&fif" >> conv.stim
echo "flo $&flo" >> conv.stim
.endc
.end
