* ifbw: IF bandwidth of the conversion gain, seven IF tones in one run
.param vdd=1.8
.param pif_dbm=-30 plo_dbm=0 flo=915e6

* tones picked by ::rocsize::tones::pick 1070e6
.param f1=10e6 f2=25e6 f3=55e6 f4=115e6 f5=250e6 f6=545e6 f7=1070e6

* open-circuit amplitude per side of a differential 2 x 50 ohm source, per tone
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.param alo={sqrt(0.2*10**(plo_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} flo={flo}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7}

VDD vdd 0 {vdd}

* IF sides, one source per tone in series
VIFP1 if_p_src if_p_1 sin(0 {aif} {f1})
VIFP2 if_p_1 if_p_2 sin(0 {aif} {f2})
VIFP3 if_p_2 if_p_3 sin(0 {aif} {f3})
VIFP4 if_p_3 if_p_4 sin(0 {aif} {f4})
VIFP5 if_p_4 if_p_5 sin(0 {aif} {f5})
VIFP6 if_p_5 if_p_6 sin(0 {aif} {f6})
VIFP7 if_p_6 0 sin(0 {aif} {f7})
VIFN1 if_n_src if_n_1 sin(0 {-aif} {f1})
VIFN2 if_n_1 if_n_2 sin(0 {-aif} {f2})
VIFN3 if_n_2 if_n_3 sin(0 {-aif} {f3})
VIFN4 if_n_3 if_n_4 sin(0 {-aif} {f4})
VIFN5 if_n_4 if_n_5 sin(0 {-aif} {f5})
VIFN6 if_n_5 if_n_6 sin(0 {-aif} {f6})
VIFN7 if_n_6 0 sin(0 {-aif} {f7})
RIFP if_p_src if_p 50
RIFN if_n_src if_n 50

VLOP lo_p_src 0 sin(0 {alo} {flo})
VLON lo_n_src 0 sin(0 {-alo} {flo})
RLOP lo_p_src lo_p 50
RLON lo_n_src lo_n 50
RLOAD rf 0 50
XDUT vdd 0 lo_p lo_n if_p if_n rf mixer

.option klu

.control
tran 50p 300n 0 50p
set wr_vecnames
set wr_singlescale
wrdata ifbw.dat v(rf)
echo "pif_dbm $&pif_dbm" > ifbw.stim
echo "plo_dbm $&plo_dbm" >> ifbw.stim
echo "flo $&flo" >> ifbw.stim
echo "tone $&f1" >> ifbw.stim
echo "tone $&f2" >> ifbw.stim
echo "tone $&f3" >> ifbw.stim
echo "tone $&f4" >> ifbw.stim
echo "tone $&f5" >> ifbw.stim
echo "tone $&f6" >> ifbw.stim
echo "tone $&f7" >> ifbw.stim
.endc
.end
