* p1db_drive: output 1 dB compression of the switch core pumped by ideal LO sines of amplitude adrv on BUF_P and BUF_N
.param vdd=1.8
* plo_dbm drives nothing here, but the p1db post reads it from p1db.stim
.param pif_dbm=-20 plo_dbm=0 fif=10e6 flo=915e6 lif=0
.param adrv=0.8

* open-circuit amplitude per side of a differential 2 x 50 ohm source
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} fif={fif} flo={flo} adrv={adrv}

VDD vdd 0 {vdd}
VIFP if_p_src 0 sin(0 {aif} {fif})
VIFN if_n_src 0 sin(0 {-aif} {fif})
RIFP if_p_src if_p_choke 50
RIFN if_n_src if_n_choke 50
LIFP if_p_choke if_p {lif}
LIFN if_n_choke if_n {lif}
RLOAD rf 0 50
XDUT vdd 0 buf_p buf_n if_p if_n rf switch_core

* ideal drive
VDRP buf_p 0 sin(0 {adrv} {flo})
VDRN buf_n 0 sin(0 {-adrv} {flo})

.option klu

.control
set wr_vecnames
set wr_singlescale

* reference
tran 50p 300n 0 50p
wrdata p1db_0.dat v(rf) v(xdut.g1)
echo "pif_dbm_0 $&pif_dbm" > p1db.stim
echo "plo_dbm $&plo_dbm" >> p1db.stim
echo "fif $&fif" >> p1db.stim
echo "flo $&flo" >> p1db.stim
echo "adrv $&adrv" >> p1db.stim

* reference gain
* The output is resampled onto 8192 points over [100 ns, 300 ns) by straight
* lines between samples and one DFT bin is taken at flo + fif, which the post
* repeats exactly. This reads the gain up to 0.06 dB below the figures' cubic
* resample, so each step sits that much higher, on the safe side of the
* search's point at Pin = -7 - G.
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

* steps
* Levels pass to alterparam as $& prints them, to six digits. Each step then
* echoes pif_dbm of the re-parsed circuit, so p1db.stim holds the level applied.
let level = -9 - gain
set level1 = $&level
let level = -7 - gain
set level2 = $&level
let level = -5 - gain
set level3 = $&level

alterparam pif_dbm = $level1
reset
tran 50p 300n 0 50p
wrdata p1db_1.dat v(rf)
echo "pif_dbm_1 $&pif_dbm" >> p1db.stim

alterparam pif_dbm = $level2
reset
tran 50p 300n 0 50p
wrdata p1db_2.dat v(rf)
echo "pif_dbm_2 $&pif_dbm" >> p1db.stim

alterparam pif_dbm = $level3
reset
tran 50p 300n 0 50p
wrdata p1db_3.dat v(rf)
echo "pif_dbm_3 $&pif_dbm" >> p1db.stim
.endc
.end
