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

* readings
* The output is resampled onto 8192 points over [100 ns, 300 ns) by straight
* lines between samples and one DFT bin is taken at flo + fif, which the post
* repeats exactly. This reads the gain up to 0.06 dB below the figures' cubic
* resample, so the first step sits that much higher, on the safe side of the
* search's point at Pin = -7 - G.
set polydegree = 1
set waveform = $curplot
setplot new
set readings = $curplot
let index = vector(8192)
let time = 100n + index * 200n / 8192
setscale time
let phase = 2 * pi * (flo + fif) * 200n * index / 8192

* step plan
* The first step is at -7 - G. The IF then rises by 2 dB while the
* compression reads under 1 dB, and a first step already over 1 dB gets one
* step 2 dB down instead. Seven steps upward reach 12 dB above the first, so
* a 1 dB point 10 dB up still has a step past it.
* The post reads compression through the cubic resample, which can differ
* from this one by a few hundredths of a dB. The sweep therefore ends only
* on a reading over 1 dB by the guard, and a first step within the guard of
* 1 dB gets the step down and the steps up, so that the post always finds
* steps on both sides of 1 dB or a sweep run to its count.
let count = 7
let guard = 0.1
echo "step_limit $&count" >> p1db.stim
let k = 0
let ups = 0
let down = 0
let climb = 0
let more = 1

* Levels pass to alterparam as $& prints them, to six digits. Each step then
* echoes pif_dbm of the re-parsed circuit, so p1db.stim holds the level applied.
* A failed expression leaves more at 0, so the sweep ends, and its error
* line fails the run. let reads < and > as redirection, so the comparisons
* are written lt and gt.
while more gt 0
  let more = 0
  let rf = interpolate({$waveform}.v(rf))
  let inphase = mean(rf * cos(phase))
  let quadrature = mean(rf * sin(phase))
  let amplitude = 2 * sqrt(inphase * inphase + quadrature * quadrature)
  let output = 10 * log10(amplitude * amplitude / (2 * 50) / 1m)

  if k eq 0
    let gain = output - pif_dbm
    echo "gain_db $&gain" >> p1db.stim
    let first = -7 - gain
    let more = 1
  else
    let compression = gain - (output - pif_dbm)
    if down gt 0
      let down = 0
      let more = climb
    else
      let ups = ups + 1
      let more = (compression lt 1 + guard) and (ups lt count)
      if (ups eq 1) and (compression gt 1 - guard)
        let down = 1
        let climb = more
        let more = 1
      end
    end
  end

  if more gt 0
    if down gt 0
      let level = first - 2
    else
      let level = first + 2 * ups
    end
    let k = k + 1
    set step = $&k
    set level_text = $&level
    alterparam pif_dbm = $level_text
    reset
    tran 50p 300n 0 50p
    set waveform = $curplot
    wrdata p1db_{$step}.dat v(rf)
    echo "pif_dbm_{$step} $&pif_dbm" >> p1db.stim
    setplot $readings
  end
end
.endc
.end
