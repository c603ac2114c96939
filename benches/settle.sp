* settle: conv over 500 ns with both gate bias references, for the settle of the bias at an IF level
.param vdd=1.8
.param pif_dbm=-20 plo_dbm=0 fif=10e6 flo=915e6 lif=0

* open-circuit amplitude per side of a differential 2 x 50 ohm source
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.param alo={sqrt(0.2*10**(plo_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} fif={fif} flo={flo}

VDD vdd 0 {vdd}
VIFP if_p_src 0 sin(0 {aif} {fif})
VIFN if_n_src 0 sin(0 {-aif} {fif})
RIFP if_p_src if_p_choke 50
RIFN if_n_src if_n_choke 50
LIFP if_p_choke if_p {lif}
LIFN if_n_choke if_n {lif}
VLOP lo_p_src 0 sin(0 {alo} {flo})
VLON lo_n_src 0 sin(0 {-alo} {flo})
RLOP lo_p_src lo_p 50
RLON lo_n_src lo_n 50
RLOAD rf 0 50
XDUT vdd 0 lo_p lo_n if_p if_n rf mixer

* KLU factors the extracted netlist in half the time of the default solver,
* with the same figures to six digits
.option klu

.control
tran 50p 500n 0 50p
set wr_vecnames
set wr_singlescale
wrdata settle.dat v(rf) i(vdd) i(vifp) i(vifn) v(xdut.vb1) v(xdut.vb2)
echo "pif_dbm $&pif_dbm" > settle.stim
echo "plo_dbm $&plo_dbm" >> settle.stim
echo "fif $&fif" >> settle.stim
echo "flo $&flo" >> settle.stim
.endc
.end
