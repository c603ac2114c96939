* ports: LO input, RF output and IF input impedance of the mixer with the LO running
.param vdd=1.8
.param plo_dbm=0 flo=915e6 frf=925e6 fif=10e6
.param prf_dbm=-30 pif_dbm=-30
.param rf_on=1 if_on=0 lo_on=0 lo_step=0.1

* open-circuit amplitudes: 2 x 50 ohm differential sources for LO and IF,
* one 50 ohm source for the RF probe
.param alo={sqrt(0.2*10**(plo_dbm/10))}
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.param arf={sqrt(0.4*10**(prf_dbm/10))}
.csparam plo_dbm={plo_dbm} flo={flo} frf={frf} fif={fif} prf_dbm={prf_dbm} pif_dbm={pif_dbm} lo_step={lo_step}

VDD vdd 0 {vdd}
VLOP lo_p_src 0 sin(0 {alo*(1+lo_step*lo_on)} {flo})
VLON lo_n_src 0 sin(0 {-alo*(1+lo_step*lo_on)} {flo})
RLOP lo_p_src lo_p 50
RLON lo_n_src lo_n 50

* probes, each behind the port's usual 50 ohm
VRF rf_src 0 sin(0 {arf*rf_on} {frf})
RRF rf_src rf 50
VIFP if_p_src 0 sin(0 {aif*if_on} {fif})
VIFN if_n_src 0 sin(0 {-aif*if_on} {fif})
RIFP if_p_src if_p 50
RIFN if_n_src if_n 50
XDUT vdd 0 lo_p lo_n if_p if_n rf mixer

.option klu

.control
set wr_vecnames
set wr_singlescale

* RF probe, IF ports quiet
tran 50p 300n 0 50p
wrdata ports_rf.dat v(lo_p_src) v(lo_p) v(lo_n_src) v(lo_n) v(rf_src) v(rf)

* IF probe, RF port quiet
* The RF probe at 925 MHz lands at 10 MHz on the IF ports, so the two
* probes run apart.
alterparam rf_on = 0
alterparam if_on = 1
reset
tran 50p 300n 0 50p
wrdata ports_if.dat v(if_p_src) v(if_p) v(if_n_src) v(if_n)

* LO probe: the LO raised by lo_step in phase, RF and IF quiet
* A probe at 915 MHz cannot be told from the LO in one run, so the post
* takes the difference from the first run, whose RF probe puts nothing at
* 915 MHz on the LO ports.
alterparam if_on = 0
alterparam lo_on = 1
reset
tran 50p 300n 0 50p
wrdata ports_lo.dat v(lo_p_src) v(lo_p) v(lo_n_src) v(lo_n)

echo "plo_dbm $&plo_dbm" > ports.stim
echo "flo $&flo" >> ports.stim
echo "frf $&frf" >> ports.stim
echo "fif $&fif" >> ports.stim
echo "prf_dbm $&prf_dbm" >> ports.stim
echo "pif_dbm $&pif_dbm" >> ports.stim
echo "lo_step $&lo_step" >> ports.stim
.endc
.end
