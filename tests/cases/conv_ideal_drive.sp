* conv_ideal_drive: conv stimulus and load on the switch core, pumped by ideal LO sines on BUF_P and BUF_N
.param vdd=1.8
.param pif_dbm=-20 plo_dbm=0 fif=10e6 flo=915e6 lif=0
.param adrv=0.93 a2=0

* open-circuit amplitude per side of a differential 2 x 50 ohm source
.param aif={sqrt(0.2*10**(pif_dbm/10))}
.csparam pif_dbm={pif_dbm} plo_dbm={plo_dbm} fif={fif} flo={flo}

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
VDRP buf_p drive_p sin(0 {adrv} {flo})
VDRN buf_n drive_n sin(0 {-adrv} {flo})

* second harmonic, same sign on both sides
* The harmonic is in cosine phase (90 degrees) because that is where a
* square-law stage driven by a sine puts it on its drain.
VH2P drive_p 0 sin(0 {a2} {2*flo} 0 0 90)
VH2N drive_n 0 sin(0 {a2} {2*flo} 0 0 90)

.option klu

.control
tran 25p 300n 0 25p
set wr_vecnames
set wr_singlescale
wrdata conv.dat v(rf) i(vdd) i(vifp) i(vifn)
echo "pif_dbm $&pif_dbm" > conv.stim
echo "plo_dbm $&plo_dbm" >> conv.stim
echo "fif $&fif" >> conv.stim
echo "flo $&flo" >> conv.stim
.endc
.end
