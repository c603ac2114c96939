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
   ss, 125 C, 1.62 V gives 0.809 V at the buffer output and 0.747 V at G1. The compression bench that confirms
   the op1db row is not written yet.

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

Conversion testbench
--------------------

``benches/conv.sp`` drives the mixer with two antiphase 50 ohm IF sources at
10 MHz (-20 dBm available, 44.7 mV open-circuit amplitude per side), two
antiphase 50 ohm LO sources at 915 MHz (0 dBm available, 447 mV per side) and
loads RF with 50 ohm. Every tone lies on a 5 MHz grid, so the 200 ns window
from 100 ns to 300 ns holds whole periods of each. The transient has a 25 ps
maximum step and stores from 99 ns, because ngspice keeps its first point a
few picoseconds after the start time. The deck writes ``v(rf)`` and
``i(vdd)`` to ``conv.dat``, and ``bin/rocsize post conv`` resamples the window
to 8192 uniform points (8193 with the last dropped), takes single-bin DFTs and
prints the figures.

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

The step and settle were compared once on the schematic at tt, ss and ff,
each at its own supply and temperature, at commit 806f8b0.

.. table:: Step and settle against finer settings

   ========================  ===================  ==================
   change                    gain_db shift        iso_db shift
   ========================  ===================  ==================
   25 ps step to 10 ps       at most 0.015 dB     at most 0.03 dB
   100 ns settle to 200 ns   at most 0.020 dB     at most 0.48 dB
   ========================  ===================  ==================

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
their low corner (ss at 125 C and 1.62 V, ff at -40 C and 1.98 V, each with
``res = "low"`` and ``cap = "low"``), which reads the lower gain and the
higher buffer current of the two sides. ``signoff run signoff/mixer.toml`` in
``.ci/run`` on a clean clone at commit 4521deb extracted the layout with
resistance and capacitance and ran conv at the twelve conditions and over
the 40 mismatch samples, and conv_choke at the three corners.

.. table:: conv on the extracted netlist, resistors and capacitors low at ss and ff

   =============  ===============  ==========================
   row            worst            condition
   =============  ===============  ==========================
   gain           -9.43 dB         ss, 125 C, 1.62 V
   isolation      71.1 dB          ss, 125 C, 1.98 V
   isolation_mc   67.0 dB          tt, sample 6 of 40
   idd            1.95 mA          ff, -40 C, 1.98 V
   gain_choke     -8.95 dB         ss
   area           6338 um^2        bounding box
   lo2 (stretch)  -9.8 dBc         ff, -40 C, 1.98 V
   =============  ===============  ==========================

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
lo2 = -8.6 dBc at a gain of -7.49 dB. The other rows below were run on copies of that deck with one
change each, which are not kept.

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

One conv run at tt, 27 C, 1.8 V was timed with ``bin/rocsize sim`` pinned to
one core of an otherwise idle machine.

.. table:: conv run time on one core

   ==============================  ==========  ===========================
   netlist                         wall time   note
   ==============================  ==========  ===========================
   model library only              7.0 s       ``op`` on one resistor
   schematic                       9.9 s
   extracted, default solver       101.8 s     commit 73f3ae9
   extracted, KLU                  33.8 s      commit 5fadeb7
   ==============================  ==========  ===========================

The extracted transient takes about 27 s against the 10 s the plan assumed.
It keeps 12008 time points and needs 3.3 Newton iterations per point, and
with the default solver the matrix factorisation took 46 s of the run. A
whole sign-off runs 55 conv transients on the extracted netlist.

``.ci/run`` on a clean clone at commit 5fadeb7, pinned to two cores with
``taskset -c 0,1``, took 790 s, of which the sign-off simulations took
766 s. The same script on all eight cores at commit 73f3ae9, before the KLU
change, took 593 s.

The runs at commit 4521deb were made on a slower machine. There the same
pinned ``.ci/run`` on a clean clone took 1603 s, of which the sign-off
simulations took 1539 s, and a conv run on the extracted netlist took 55 s
on average with two running at once. One conv run at tt, 27 C, 1.8 V on one
otherwise idle core took 65.2 s, and loading the model library alone took
8.2 s. Run times in this section therefore scale with the machine, and a
budget must be measured on the machine it is meant for.
