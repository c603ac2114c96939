* search: gain, LO leakage and supply current of the mixer at -20 dBm, and its compression at Pin = -7 - G
.param vdd=1.8
.param pif_dbm=-20 plo_dbm=0 fif=10e6 flo=915e6 lif=0 compress=1

* open-circuit amplitude per side of a differential 2 x 50 ohm source
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.param alo={sqrt(0.2*10**(plo_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} fif={fif} flo={flo} compress={compress}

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

.option klu

.control
set wr_vecnames
set wr_singlescale

* reference, the conv transient
tran 50p 300n 0 50p
wrdata p1db_0.dat v(rf) i(vdd) i(vifp) i(vifn)
echo "pif_dbm_0 $&pif_dbm" > p1db.stim
echo "plo_dbm $&plo_dbm" >> p1db.stim
echo "fif $&fif" >> p1db.stim
echo "flo $&flo" >> p1db.stim

* one compression point
* The reference gain is read as p1db reads it, through straight lines
* between samples, so the step lands on p1db's own step at Pin = -7 - G.
if compress > 0
  set polydegree = 1
  set reference = $curplot
  setplot new
  let index = vector(8192)
  let time = 100n + index * 200n / 8192
  setscale time
  let rf = interpolate({$reference}.v(rf))
  let phase = 2 * pi * (flo + fif) * 200n * index / 8192
  let inphase = mean(rf * cos(phase))
  let quadrature = mean(rf * sin(phase))
  let amplitude = 2 * sqrt(inphase * inphase + quadrature * quadrature)
  let gain = 10 * log10(amplitude * amplitude / (2 * 50) / 1m) - pif_dbm
  echo "gain_db $&gain" >> p1db.stim
  let level = -7 - gain
  set level1 = $&level
  alterparam pif_dbm = $level1
  reset
  tran 50p 300n 0 50p
  wrdata p1db_1.dat v(rf)
  echo "pif_dbm_1 $&pif_dbm" >> p1db.stim
end
.endc
.end
