Mixer design
============

The cell ``mixer`` is a balanced passive upconversion mixer with its LO
buffer, after the resistive mixer of "A W-Band 65nm CMOS Transmitter Front-End
with 8GHz IF Bandwidth and 20dB IR-Ratio", drawn for sky130A without stubs,
couplers or inductors. Two nfet_01v8 switches connect RF to the two IF nodes
and are pumped in antiphase, so the LO coupled through their gate-drain
capacitances cancels at RF. The switches carry no DC current. The LO buffer
and two bias references are the only loads on VDD.

.. table:: Ports

   ==========  =========  ==================================================
   port        direction  function
   ==========  =========  ==================================================
   VDD         supply     1.8 V nominal, 1.62 V to 1.98 V
   VSS         supply     ground, substrate and tap rings
   LO_P, LO_N  input      differential LO, 0 dBm available at 915 MHz
   IF_P, IF_N  input      differential IF, DC-coupled at 0 V common mode
   RF          output     single-ended RF into 50 ohm to ground
   ==========  =========  ==================================================

Circuit
-------

M1 connects RF to IF_P and M2 connects RF to IF_N. Each gate is biased from
VBSW through a res_xhigh_po resistor (Rb) and receives the LO through a
cap_mim_m3_1 coupling capacitor (Cc). VBSW is the gate of a diode-connected
nfet_01v8 of the switch length, fed from VDD through a res_xhigh_po resistor,
so the bias follows the threshold over process and temperature. Each IF node
has a cap_mim_m3_1 bank (Cs) to VSS, which returns the RF current that the
switches draw from the IF side. RF has no series capacitor, because RF and
the IF nodes both sit at 0 V.

The buffer is one common-source nfet_01v8 per LO phase (M3, M4) with a
res_high_po load (RL) to VDD. LO_P and LO_N are loaded by res_high_po
resistors (Rt) to VSS and coupled to the buffer gates through cap_mim_m3_1
capacitors (Cin). The buffer gates are biased through res_xhigh_po resistors
from VBBUF, the gate of a diode-connected reference (M6) fed from VDD by a
res_xhigh_po resistor (Rref). The output of the LO_P half drives the gate of
M2 and the output of the LO_N half drives M1.

Rt is about 640 ohm, not 50 ohm. A matched LO port would halve the LO voltage
at the buffer gates, and the buffer could then not reach the gate swing that
compression needs at 1.62 V. The LO port input match is not part of the
specification.

Dummy fingers at both ends of each matched pair are nfet_01v8 devices with
gate and outer diffusion on VSS. They appear in the schematic so that LVS
compares them.

Sizing
------

The sizing is held in ``design/mixer.sizing.tcl`` and the schematic
``cells/mixer.spice`` is written from it by ``bin/rocsize netlist``. A finger
width is what the layout draws. The netlist gives each device its total width,
w = finger width x nf.

.. table:: Hand first cut

   ========================  ===================  ==============================
   element                   drawn                value at tt, 27 C
   ========================  ===================  ==============================
   M1, M2                    12 x 5 um / 0.15 um  60 um total width each
   Rb (two)                  xhigh_po 0.35 x 2.5  18 kohm
   Rbsw, MBSW                xhigh_po 0.35 x 30,  221 kohm, VBSW = 0.76 V
                             0.42 / 0.15 um
   Cc (two)                  MIM 20 x 20 um       0.81 pF
   Cs                        2 x MIM 30 x 30 um   3.64 pF per IF side
                             per side
   M3, M4                    6 x 5 um / 0.15 um   30 um total width each
   RL (two)                  high_po 1.41 x 4     1.20 kohm
   M6, Rref                  2 x 1 um / 0.15 um,  73.5 kohm, VBBUF = 0.77 V
                             xhigh_po 0.35 x 10
   Rbb (two)                 xhigh_po 0.35 x 3    22 kohm
   Cin (two)                 MIM 15 x 15 um       0.46 pF
   Rt (two)                  high_po 5.73 x 10    640 ohm
   ========================  ===================  ==============================

Resistor and capacitor values are ngspice operating-point and AC readings of
the kit models at tt, 27 C, from a small deck of single devices that is not
kept in the repository. VBSW and VBBUF are the DC values of the conv run at
tt, 27 C, 1.8 V on the schematic at commit 806f8b0. A MIM capacitor of side w and l is
2 fF/um^2 x (w + 0.15 um)(l + 0.15 um).

First cut
---------

The first cut uses long-channel equations with nfet_01v8 parameters read once
from an operating-point run at tt, 27 C on a 60 um / 0.15 um device with
twelve fingers. That deck is not kept in the repository. The first-cut module
will read the same parameters from a DC bench of its own.

.. table:: Device parameters, tt, 27 C

   =====================================  =============
   parameter                              value
   =====================================  =============
   threshold Vth (L = 0.15 um)            0.71 V
   mobility-capacitance product unCox     215 uA/V^2
   gate capacitance Cg, 60 um, inverted   60 fF
   gate-drain capacitance Cgd, 60 um, on  29 fF
   =====================================  =============

unCox comes from the triode resistance at Vgs = 1.4 V and Vds = 10 mV
(16.8 ohm), and predicts 40 ohm at Vgs = 1.0 V, where the model gives 36 ohm.

Switch on-resistance
   The LO reaches each gate with amplitude Ag around VBSW. At the peak,
   Ron = L / (unCox W (VBSW + Ag - Vth)). With VBSW = 0.76 V and Ag = 0.86 V
   at tt, Ron = 0.15 / (215e-6 x 60 x 0.91) = 12.8 ohm. The model gives
   14 ohm at Vgs = 1.6 V.

Conversion gain
   An ideal commutating pair between 50 ohm IF sources and a 50 ohm load has
   a gain of 2/pi^2 (-6.93 dB). The switch resistance adds to the loop, so
   G = (2/pi^2) (100 / (100 + Ron,eff))^2. Averaged over the half period in
   which a switch conducts, the overdrive is VBSW - Vth + (2/pi) Ag = 0.60 V,
   so Ron,eff = 19.4 ohm and G = -8.47 dB. conv reads -7.79 dB at tt, 27 C on
   the schematic, a power ratio of 1.17. The equation leaves out Cs, which
   raises the gain by shorting the IF nodes at the LO harmonics.

Gate capacitance and LO divider
   Cc forms a divider with the gate, Ag = Abuf Cc / (Cc + Cg). With 0.81 pF
   and 60 fF the ratio is 0.93. A copy of conv that also writes v(xdut.g1)
   and v(xdut.buf_p), run on the schematic at commit 806f8b0, gives 0.856 V
   at G1 against 0.929 V at the buffer output (0.92) at tt, 27 C, 1.8 V, as
   amplitudes of the 915 MHz component.

Swing for compression
   With ideal drive, 0.65, 0.72 and 0.80 V of gate swing gave -8.8, -7.9 and
   -6.9 dBm of output compression at ss, 125 C, 1.62 V. The buffer is
   therefore sized for at least 0.8 V at its output at that condition, which
   is 0.74 V at the gate after the divider. The same copy of conv at
   ss, 125 C, 1.62 V gives 0.809 V at the buffer output and 0.747 V at G1.
   On the extracted netlist p1db reads -7.82 dBm at that condition but
   -8.65 dBm at ff, 125 C, 1.62 V (see "Extracted results"), so the
   compression row is decided at that condition, not at ss. Why it
   compresses earlier there was not studied.

Buffer current
   The driven mean current of a common-source stage with a resistor load is
   (VDD - mean drain voltage) / RL, since the capacitive currents average to
   zero. The mean drain voltage cannot fall below 0 V, so the two halves draw
   at most 2 VDD / RL = 2 x 1.98 / 1.20 kohm = 3.3 mA at 1.98 V, and the two
   references 0.03 mA more, below the 4 mA limit whatever the LO level does
   to the bias. At tt the mean drain voltage of 0.951 V gives 1.42 mA for the
   pair plus 0.02 mA for the references, against 1.43 mA measured by conv. The
   quiescent current, from conv with the LO set to -60 dBm through the
   package's ngspice runner on the schematic at commit 7b983ab, is 0.89 mA at
   tt, 27 C, 1.8 V, so the LO raises it by 60 percent. At ff, -40 C, 1.98 V
   it raises it only from 1.69 to 1.76 mA.

RF short
   Cs must return the RF current on its own, because a user's IF source can be
   inductive at 925 MHz. Its reactance is held under 50 ohm at 925 MHz,
   which needs at least 3.44 pF per side. Two 30 um units give 3.64 pF and
   47.3 ohm. The IF pole of Cs with the 50 ohm source lies near 875 MHz, far
   above the 50 MHz IF bandwidth row.

Bias time constants
   Rb (Cc + Cg) = 18 kohm x 0.87 pF = 16 ns, and Rbb (Cin + Cg,buf) =
   22 kohm x 0.49 pF = 11 ns. Both are under 20 ns, so the 100 ns settle of
   the benches covers five time constants. The same products set the noise
   corner of the bias resistors, 1/(2 pi Rb (Cc + Cg)) = 10 MHz for the
   switches.

LO leakage
   If the LO on one gate were not cancelled by the other, the leakage at RF
   would be about Ag w Cgd x 25 ohm, the load in parallel with the source
   through the other switch. With Cgd = 20 fF averaged over the period, that
   is 2.5 mV at 915 MHz, -42 dBm, so one-sided isolation is about 42 dB.
   This is the margin that remains if the cancellation is lost completely,
   and it is above the 25 dB row.

Layout
------

``make layout`` runs ``bin/draw-layout.tcl`` in Magic with the kit's
``sky130A.magicrc``. It draws ``mixer`` from the committed sizing with
``lib/rocsize/layout.tcl``, writes ``build/gds/mixer.gds``, extracts the cell
to compare every drawn resistor with the schematic, and runs Magic's full DRC.
Any DRC error or resistor difference fails the build. Transistors and MIM
capacitors are drawn as plain paint, and resistors come from the kit's Magic
device generators. Nothing is taken from the kit's cell libraries.

The cell is mirrored about its vertical centre line. M1 and M2 share one
diffusion, with the fingers in units of ABBA and a dummy finger at each end
whose gate and outer diffusion are on VSS. RF is the centre bus over the
fingers, so both drain paths are equal, and G1 and G2 leave on mirrored
sides. M3 and M4 are drawn the same way with VSS as the common strip. Each
pair sits in its own closed p+ tap ring on VSS, and the two diode references
have small rings of their own. VSS is the only net that taps the substrate.

The RF-short banks form one block over the switch pair, with a shared VSS
bottom plate on the third metal and one top plate per IF side. Cc and Cin
sit in a row above that block, over the buffer pair. A narrow channel
between the two capacitor rows carries the vias that bring the plates down
to the devices. The long bias resistors (Rbsw, Rref) are split into an odd
number of straight pieces in series.

.. table:: Port labels

   ======  ======  ==================================
   port    layer   place
   ======  ======  ==================================
   VDD     met1    upper VDD rail
   VSS     met3    RF-short bottom plate
   LO_P    met3    bottom plate of the LO_P Cin
   LO_N    met3    bottom plate of the LO_N Cin
   IF_P    met4    top plate of the IF_P RF short
   IF_N    met4    top plate of the IF_N RF short
   RF      met2    centre bus of the switch pair
   ======  ======  ==================================

The drawn bounding box is 75.08 um x 84.42 um, 6338 um^2, against the
12000 um^2 limit.

Every inner net of the schematic is labelled in the top cell, so Magic's
extraction keeps the schematic's names and a bench can probe them on the
extracted netlist (``v(xdut.g1)``). The left half of the cell carries G1,
GB_P and BUF_N, and the right half their twins.

.. table:: Inner net labels

   ======  ======  ===========================================
   net     layer   place
   ======  ======  ===========================================
   G1, G2  met1    strap from the gate bias resistor to the gate
   GB_P,   met1    gate feed of the buffer pair
   GB_N
   BUF_P,  met2    drain bus drop to the coupling capacitor
   BUF_N
   VBSW    met1    gate bias rail of the switches
   VBBUF   met1    gate bias rail of the buffer
   ======  ======  ===========================================

signoff's LVS passes with these labels (``signoff run signoff/mixer.toml``
in ``.ci/run`` at commit 3a891ed and later).

LVS in the sign-off command does not compare resistor bodies, so the layout
build does. ``lib/rocsize/resistors.tcl`` reads the schematic and Magic's
extracted netlist, joins resistor pieces in series through unlabelled nets,
and requires each schematic resistor to have exactly one drawn chain of the
same type between the same named nets, with a length within 1 percent. A
chain that ends on a net the schematic does not name fails the build with
that net's name, because the label is then missing. A wrong length on one
resistor of a mirror-image pair (G1 and G2, GB_P and GB_N, BUF_P and BUF_N)
is reported under its own nets, which ``tests/resistors.test`` shows for each
of the six. The same tests check that every inner label sits on its
schematic net, by comparing the devices on each labelled net with the
schematic's, and that swapping twin labels is seen.

Testbenches
-----------

Conversion
^^^^^^^^^^

``benches/conv.sp`` drives the mixer with two antiphase 50 ohm IF sources at
10 MHz (-20 dBm available, 44.7 mV open-circuit amplitude per side), two
antiphase 50 ohm LO sources at 915 MHz (0 dBm available, 447 mV per side) and
loads RF with 50 ohm. Every tone lies on a 5 MHz grid, so the 200 ns window
from 100 ns to 300 ns holds whole periods of each. The transient has a 50 ps
maximum step and stores from 99 ns, because ngspice keeps its first point a
few picoseconds after the start time. The deck writes ``v(rf)`` and
``i(vdd)`` to ``conv.dat``, and ``bin/rocsize post conv`` resamples the window
to 8192 uniform points (8193 with the last dropped), takes single-bin DFTs and
prints the figures. Each resampled point is the cubic through the four
samples around it, because straight lines between samples 50 ps apart read
a 925 MHz tone 0.06 dB low and a 1830 MHz tone 0.24 dB low.

.. table:: conv figures

   ============  =========================================================
   figure        definition
   ============  =========================================================
   gain_db       power at 925 MHz into 50 ohm over the available IF power
   gain_lsb_db   the same at 905 MHz
   iso_db        available LO power over the power at 915 MHz into 50 ohm
   lo2_dbc       power at 1830 MHz over the power at 925 MHz
   idd_ma        mean VDD current over the window, positive
   ============  =========================================================

``benches/conv_choke.sp`` is conv with 100 nH in series with each IF source.
Such a source has 580 ohm at 925 MHz, so the gain then rests on Cs alone. On
the schematic of commit 806f8b0 with Cs shrunk to one 2 um unit, conv still
read -7.9 to -9.2 dB at tt, ss and ff, but conv_choke read -12.2 to
-19.8 dB. With the committed Cs, conv_choke read -8.1 dB at ss, 125 C,
1.62 V on the same schematic (``signoff sim signoff/mixer.toml conv_choke
--schematic --corner ss``). The project row gain_choke in
``signoff/mixer.toml`` holds conv_choke at -10 dB or more at the three
corners.

The settle was compared once on the schematic at tt, ss and ff, each at its
own supply and temperature, at commit 806f8b0: going from 100 ns to 200 ns
moved the gain by at most 0.020 dB and the isolation by at most 0.48 dB.

Time step and resample
^^^^^^^^^^^^^^^^^^^^^^

The benches first used a 25 ps step with straight-line resampling. At that
step a whole sign-off run would not end within 60 minutes on two cores (see
"Simulation time"), so the step was raised to 50 ps and the resample made
cubic, after the two design reviews recorded in ``doc/design_review.rst``.
The extracted netlist of commit 3a891ed was run through ``bin/rocsize sim``
at three steps with the cubic resample of commit 7920308.

.. table:: conv and p1db on the extracted netlist against the step, cubic resample

   ==========================  ==========  ==========  ==========
   figure and condition        10 ps       25 ps       50 ps
   ==========================  ==========  ==========  ==========
   gain_db, tt 27 C 1.8 V      -8.5005     -8.5006     -8.4898
   gain_db, ss 125 C 1.62 V    -9.4106     -9.4123     -9.4105
   iso_db, tt 27 C 1.8 V       73.47       73.48       73.39
   lo2_dbc, tt 27 C 1.8 V      -11.86      -11.83      -11.73
   idd_ma, tt 27 C 1.8 V       1.4505      1.4502      1.4514
   op1db_dbm, ss 125 C 1.62 V  -7.796      -7.801      -7.821
   ==========================  ==========  ==========  ==========

At 50 ps the gain reads up to 0.012 dB high (tt, 27 C and ff, -40 C,
1.62 V in the review's runs) and op1db 0.025 dB low. A figure within
0.012 dB of the gain limit is therefore not decided by these benches. With
straight-line resampling, runs at 50 ps on the same netlist read the gain
0.05 to 0.06 dB low and op1db 0.08 dB low against 10 ps.

Compression
^^^^^^^^^^^

``benches/p1db.sp`` runs four transients in one ngspice process, changing
the IF level with ``alterparam`` and ``reset``. The first is the -20 dBm
reference. Its gain G is read inside the deck, and the three steps follow at
Pin = -9 - G, -7 - G and -5 - G, so that the step at -7 - G is the point
where an output of -8 dBm would be compressed by exactly 1 dB. The deck
writes each step's ``v(rf)`` and the four levels it applied to
``p1db.stim``, and ``bin/rocsize post p1db`` works from those.

The deck reads G through straight lines between samples, which ngspice does
exactly and the post repeats. The post fails a run in which the two readings
differ by more than 0.005 dB. ngspice's own cubic (``interpolate`` with
``polydegree`` 3) fits each window in absolute time and drops to a quadratic
where that fit fails its check, and it moved G by up to 0.008 dB in the
review, so it is not used. The straight-line reading lies 0.01 to 0.06 dB
under the cubic one of the figures. Each step therefore sits that much
higher than -7 - G, which is the safe side: a design compressed by less than
1 dB at that step reads an op1db of at least -8 dBm.

.. table:: p1db figures

   ==============  =================================================================
   figure          definition
   ==============  =================================================================
   p1db_gain_db    gain at 925 MHz of the -20 dBm reference
   op1db_dbm       output at the input where the gain has fallen by 1 dB, Pin + G - 1,
                   interpolated linearly in input power between steps
   op1db_bound     1 when the steps end before 1 dB of compression; op1db_dbm is
                   then the last step's output, a lower bound
   ==============  =================================================================

The calibration case ``tests/cases/limiter_cubic.spice`` is a stand-in
``mixer`` that applies y = x - c x^3 to the open-circuit IF voltage x and
multiplies it by k times a 915 MHz sine (k = 0.25, c = 0.1274). For
x = X cos(wt) the fundamental is X (1 - 0.75 c X^2), so the gain falls by
1 dB at 0.75 c X^2 = 1 - 10^(-1/20), where the output at 925 MHz is
(k/2) X 10^(-1/20), -8.500 dBm. The bench reads -8.577 dBm. The 0.077 dB
comes from interpolating between 2 dB steps across a compression that grows
with input power, and it lies on the safe side. Three more stand-ins in
``tests/p1db.test`` put the 1 dB point exactly at, 0.02 dB above and 0.02 dB
below the -7 - G step.

IF bandwidth
^^^^^^^^^^^^

``benches/ifbw.sp`` applies seven IF tones of -30 dBm available power each
in one transient. The tones are chosen by ``lib/rocsize/tones.tcl``
(``bin/rocsize tones 1070e6``), which proves that no product
m flo + sum n_i f_i with abs(m) up to 3 and sum abs(n_i) from 1 to 3, other
than the wanted sideband itself, lands on a measured upper sideband.

.. table:: ifbw tones

   =========  ===============
   tone, MHz  sideband, MHz
   =========  ===============
   10         925
   25         940
   55         970
   115        1030
   250        1165
   545        1460
   1070       1985
   =========  ===============

The top tone keeps every sideband under 2 GHz. On the 5 MHz grid no set of
more than seven tones passed the product check. ``bin/rocsize post ifbw``
prints bw_mhz where the gain at flo + f falls 3 dB below its 10 MHz value,
interpolated in log frequency, and bw_bound = 1 with bw_mhz = 1070 when the
tones end first. The calibration case ``tests/cases/rc_mixer.spice`` passes
the open-circuit IF voltage through an RC of 1 kohm and 0.6 pF
(fc = 265.26 MHz) before it multiplies it by a 915 MHz sine. The bench
reads 260.87 MHz, 1.7 percent low. Between tones about 2.2 times apart,
log interpolation of a first-order roll-off can read up to 7.5 percent low.

Mismatch
^^^^^^^^

The isolation_mc row runs conv over the 40 fixed-seed mismatch samples of
sign-off at tt, 27 C, 1.8 V on the extracted netlist. In the CI run on a
clean clone at commit 761d0f7 the isolation ranged from 66.99 dB (sample 6)
over a median of 74.78 dB to 84.97 dB (sample 7). The fault
lengthen_one_switch, M2 drawn and netlisted 20 percent long, read 54.91 dB
(sample 5) over a median of 55.34 dB to 56.47 dB (sample 32) in the same
run, so it is not caught by the 25 dB row (see DR1 in
``doc/design_review.rst``).

Schematic results
-----------------

``signoff sim signoff/mixer.toml conv --schematic`` at commit 806f8b0 gave
the following worst figures over the twelve conditions (tt, ss and ff, each
at -40 C and 125 C and at 1.62 V and 1.98 V) and the 40 mismatch samples at
tt.

.. table:: conv on the schematic

   =============  ===============  ==========================
   row            worst            condition
   =============  ===============  ==========================
   gain           -8.59 dB         ss, 125 C, 1.62 V
   isolation      70.5 dB          tt, 125 C, 1.98 V
   isolation_mc   67.4 dB          tt, sample 4 of 40
   idd            1.76 mA          ff, -40 C, 1.98 V
   lo2 (stretch)  -10.6 dBc        ff, -40 C, 1.98 V
   =============  ===============  ==========================

The second LO harmonic misses its stretch row. Its cause is described under
"Second LO harmonic" below.

Extracted results
-----------------

The extreme corners of the locked limits take resistors and capacitors at
their low corner, which reads the lower gain and the higher buffer current
of the two sides. Every binding row is evaluated at tt, ss and ff, each at
-40 C and 125 C and at 1.62 V and 1.98 V, and ss and ff with ``res = "low"``
and ``cap = "low"``. ``signoff run signoff/mixer.toml`` in ``.ci/run`` on a
clean clone at commit 761d0f7 extracted the layout with resistance and
capacitance and ran conv, p1db and ifbw at the twelve conditions, conv over
the 40 mismatch samples and conv_choke at the three corners.

.. table:: Extracted netlist, worst of twelve conditions, commit 761d0f7

   =============  ===============  ==========================  ===========
   row            worst            condition                   limit
   =============  ===============  ==========================  ===========
   gain           -9.41 dB         ss, 125 C, 1.62 V           -10 dB
   op1db          -8.65 dBm        ff, 125 C, 1.62 V           -8 dBm
   ifbw           1070 MHz or      every condition             50 MHz
                  more
   isolation      67.2 dB          tt, -40 C, 1.98 V           25 dB
   isolation_mc   67.0 dB          tt, sample 6 of 40          25 dB
   idd            1.95 mA          ff, -40 C, 1.98 V           4 mA
   area           6338 um^2        bounding box                12000 um^2
   gain_choke     -8.93 dB         ss                          -10 dB
   lo2 (stretch)  -9.6 dBc         ff, -40 C, 1.98 V           -30 dBc
   =============  ===============  ==========================  ===========

op1db misses its row at ff, 125 C, 1.62 V and meets it at the other eleven
conditions, the next worst being -7.82 dBm at ss, 125 C, 1.62 V and
-7.71 dBm at tt, 125 C, 1.62 V. The hand sizing therefore does not meet the
specification, and the row stands in ``signoff/pending`` for the area
search. The IF bandwidth is a lower bound everywhere, because the gain at
the top tone of 1070 MHz had fallen by at most 2.62 dB (tt, 125 C, 1.62 V).
At five conditions the compression steps end before 1 dB, and op1db is the
last step's output as a lower bound, -5.58 to -5.90 dBm.

.. table:: op1db on the extracted netlist, dBm, commit 761d0f7

   =======  ===============  ===============  ===============  ===============
   corner   -40 C, 1.62 V    -40 C, 1.98 V    125 C, 1.62 V    125 C, 1.98 V
   =======  ===============  ===============  ===============  ===============
   tt       -5.94            -5.58 or more    -7.71            -5.86 or more
   ss       -6.31            -5.62 or more    -7.82            -5.90 or more
   ff       -6.53            -5.65 or more    -8.65            -6.66
   =======  ===============  ===============  ===============  ===============

The run at commit 4521deb, before the step and resample changed, read the
conv rows at 25 ps with straight lines: gain -9.43 dB (ss, 125 C, 1.62 V),
isolation 71.1 dB (ss, 125 C, 1.98 V), isolation_mc 67.0 dB (sample 6),
idd 1.95 mA (ff, -40 C, 1.98 V) and gain_choke -8.95 dB (ss).

Before the corners moved, with nominal resistors and capacitors at every
corner, the CI run at commit 7b983ab gave a worst gain of -9.32 dB at ff,
125 C, 1.62 V and a worst current of 1.76 mA at ff, -40 C, 1.98 V.

The project's runner sets a corner as sign-off does. The ``.lib`` sections of
``sky130.lib.spice`` load nominal resistors and capacitors at every process,
so ``lib/rocsize/ngspice.tcl`` includes the kit's
``continuous/parameters_res_low.spice`` and ``parameters_cap_low.spice`` after
the section where the corner sets them low (``bin/rocsize sim ... ss 125 1.62
-res low -cap low``). The netlist that ``signoff extract`` wrote at commit
3a891ed gave the same figures through both at ss, 125 C, 1.62 V.

.. table:: One extracted netlist through the project's runner and sign-off

   ===========================================  ==========  =========  ========
   run                                          gain_db     iso_db     idd_ma
   ===========================================  ==========  =========  ========
   ``bin/rocsize sim``, res and cap low         -9.42755    72.9162    1.33713
   ``signoff sim ... --samples 0``              -9.42755    72.9162    1.33713
   ``bin/rocsize sim``, res and cap nominal     -9.2701     72.8492    1.21401
   ===========================================  ==========  =========  ========

The nominal row is from the netlist of commit f0a88ea, before the inner nets
were labelled. On that netlist the runner with res and cap low and
``signoff sim`` both read -9.43319 dB.

At tt, 27 C, 1.8 V the gain falls from -7.79 dB on the schematic to -8.52 dB
on the extracted netlist (``bin/rocsize sim`` on both). Most of the loss is
series resistance between the IF ports and the switch sources. With every
extracted wiring resistor set to 1 mohm the gain returned to -7.77 dB, while
removing every wiring capacitor left it at -8.77 dB (both on the layout of
commit 39e291c, whose IF via stacks were one cut wide). The effective
resistance from the IF_P port to the switch sources is 6.7 ohm, about half
of it in the diffusion contacts of the source strips. That figure is a
network solve over the wiring resistors of the netlist that ``signoff
extract`` wrote at commit 73f3ae9, with every transistor terminal on IF_P
grounded.

Second LO harmonic
------------------

The 1830 MHz tone at RF arises in the switch pair, not in the buffer. The
case ``tests/cases/conv_ideal_drive.sp`` drives the switch core of the
schematic (M1, M2, their dummies, Rb, the VBSW reference, Cc and Cs, copied
into ``tests/cases/switch_core.spice``) through Cc from ideal antiphase
915 MHz sines of 0.93 V with no second harmonic, with the conv stimulus and
load. At tt, 27 C, 1.8 V (``bin/rocsize sim
tests/cases/conv_ideal_drive.sp tests/cases/switch_core.spice``) it reads
lo2 = -8.6 dBc at a gain of -7.49 dB. The other rows below were run on
copies of that deck with one change each, which are not kept. All were run
at commit 4521deb, with the deck's 25 ps step and the straight-line
resample of that time.

.. table:: Switch core with ideal drive, tt, 27 C, 1.8 V, schematic

   ==============================================  ========  ========  ===========
   change                                          gain_db   lo2_dbc   1830 MHz
                                                                       at RF
   ==============================================  ========  ========  ===========
   none                                            -7.49     -8.61     -36.1 dBm
   IF off                                          n/a       n/a       -36.4 dBm
   50 mV at 1830 MHz on both drives, sine phase    -7.50     -8.34     -35.8 dBm
   100 mV at 1830 MHz on both drives, sine phase   -7.51     -7.80     -35.3 dBm
   100 mV at 1830 MHz on both drives, cosine phase -7.76     -13.13    -40.9 dBm
   gate bias 1.35 V from an ideal source           -10.86    -11.99    -42.9 dBm
   ==============================================  ========  ========  ===========

With no harmonic on the drive, each gate carries 6.5 mV at 1830 MHz against
849 mV at 915 MHz, and the RF tone moves with the gate harmonic by only
0.023 V/V, so the gates' own harmonic accounts for about 3 percent of the
tone. The tone does not need the IF. With RF held at AC ground, the two
switches give twice the 1830 MHz current of one switch in the same phase
(223 uA against 112 uA), while their 915 MHz currents cancel. Each switch
therefore makes a component even in its gate voltage, and the antiphase
drive adds these instead of cancelling them. With the IF nodes also held at
AC ground, 95 uA of the 223 uA remains, which is the gate-drain charge of
the switches. The rest needs the LO ripple that the gates couple onto the
IF nodes (4 to 6 mV at 915 MHz) and most likely reaches RF through the
channel. These runs do not separate that part further. Raising the gate
bias lowers the tone by 6.7 dB but costs 3.4 dB of gain.

Simulation time
---------------

A whole CI run must end within 60 minutes on two cores. Run times depend on
the machine. The runs up to commit 5fadeb7 were made on one about twice as
fast as the later ones. A conv run on the extracted netlist at 25 ps took
33.8 s on an idle core at commit 5fadeb7, and 65.2 s at commit 4521deb on
the later machine, where the same run also took 53.9 s at another time
(table below).

.. table:: Bench run time on one core, extracted netlist, tt, 27 C, 1.8 V

   ===================  ===========  ==========  ==========
   run                  transients   25 ps       50 ps
   ===================  ===========  ==========  ==========
   conv                 1            53.9 s      38.2 s
   p1db                 4            189.4 s     113.1 s
   ifbw                 1            49.5 s      38.0 s
   ===================  ===========  ==========  ==========

The 25 ps column was timed on the benches just before commit 7920308 and
the 50 ps column at commit 761d0f7, each run pinned to its own core of the
later machine (``bin/rocsize sim``). The 50 ps runs shared the machine with
a two-core CI run on two other cores. Loading the model library alone took
8.2 s of each, and each p1db ``reset`` reloads the models, about 2.5 s a
step. A whole sign-off run counts as follows, with the 50 ps
times above.

.. table:: Sign-off simulations of one CI run

   ==================================  ==========  ===========  ===========
   item                                processes   transients   CPU at 50 ps
   ==================================  ==========  ===========  ===========
   conv, twelve conditions             12          12           458 s
   conv, 40 mismatch samples           40          40           1528 s
   conv_choke, three corners           3           3            115 s
   p1db, twelve conditions             12          48           1357 s
   ifbw, twelve conditions             12          12           456 s
   lengthen_one_switch, 40 samples     40          40           1528 s
   total                               119         155          5442 s
   ==================================  ==========  ===========  ===========

On two cores that projects to 45 minutes of simulation, and ``make test``,
the layout build, DRC, LVS, extraction and the fault's rebuild add about
3 minutes. The same count at 25 ps comes to 7988 s, about 70 minutes with
the rest, which is why the step was raised. The measured two-core run below
took 31 minutes, because its conv runs took 23.8 s on average and its p1db
runs 83 s, less than the single runs timed beside it. ``.ci/run`` prints its
own wall time.

.. table:: CI wall time

   ==========================================  ==========  =============
   run                                         wall time   machine
   ==========================================  ==========  =============
   clean clone, commit 5fadeb7, 2 cores         790 s       earlier
   clean clone, commit 4521deb, 2 cores         1603 s      later
   clean clone, commit 761d0f7, 2 cores         1839 s      later
   working tree of commit 761d0f7, 8 cores      561 s       later
   ==========================================  ==========  =============

The two-core runs were pinned with ``taskset -c 0,1``. At commit 4521deb
the only sign-off simulations were the 55 conv runs, at 25 ps. At commit
761d0f7 the sign-off simulations took 1309 s and the fault 454 s of the
1839 s.
