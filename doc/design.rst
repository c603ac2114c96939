Mixer design
============

The cell ``mixer`` is a balanced passive upconversion mixer with its LO
buffer, after the resistive mixer of "A W-Band 65nm CMOS Transmitter Front-End
with 8GHz IF Bandwidth and 20dB IR-Ratio", drawn for sky130A without stubs,
couplers or inductors. Two nfet_01v8 switches connect RF to the two IF nodes
and are pumped in antiphase, so the LO coupled through their gate-drain
capacitances cancels at RF. Each switch gate is biased from a reference of
its own that sits on the switch's IF node and feeds its current into that
IF port. The LO buffer and the three bias references are the only loads on
VDD.

.. table:: Ports

   ==========  =========  ==================================================
   port        direction  function
   ==========  =========  ==================================================
   VDD         supply     1.8 V nominal, 1.62 V to 1.98 V
   VSS         supply     ground, substrate and tap rings
   LO_P, LO_N  input      differential LO, 0 dBm available at 915 MHz
   IF_P, IF_N  input      differential IF at 0 V common mode, with a DC
                          path to ground for the reference current
                          (table "IF port current")
   RF          output     single-ended RF into 50 ohm to ground
   ==========  =========  ==================================================

Circuit
-------

M1 connects RF to IF_P and M2 connects RF to IF_N. Each gate receives the LO
through a cap_mim_m3_1 coupling capacitor (Cc) and is biased through a
res_xhigh_po resistor (Rb) from a reference node of its own, VB1 for M1 and
VB2 for M2. Each reference (MB1, MB2) is a diode-connected nfet_01v8 of the
switch length whose source sits on its switch's IF node, fed from VDD by a
res_xhigh_po resistor (Rbs). The bias thus follows the threshold over process
and temperature and rides on the IF node, so the IF swing eats less of the
gate overdrive than with a reference on VSS, which is what compression
came from. A cap_mim_m3_1 bypass (Cbp) from each reference node to its IF
node keeps the LO that leaks through Rb off the diode, which would otherwise
rectify it and pull the bias down. Each IF node has a cap_mim_m3_1 bank (Cs)
to VSS, which returns the RF current that the switches draw from the IF
side. RF has no series capacitor, because RF and the IF nodes both sit near
0 V.

The gate follows the IF only in part. Rb and Cc form a pole near 10 MHz,
and at the compression levels each reference acts as a peak detector: the
diode pulls its node down on the negative IF peaks at once but recharges it
only with its own current, so the mean bias sinks as the IF grows. The
reference current is therefore sized to recharge the gate node at the IF
slope of the 1 dB point (see "First cut"). The two references are a matched
pair, drawn common-centroid with dummies and several times the least gate
area, because their threshold mismatch is a gate-bias offset between M1 and
M2 and unbalances the LO cancellation at RF.

Each reference's current leaves the cell through its IF port, and part of
it returns through the switches and the RF load. The IF source must give
each IF port a DC path to ground. With an AC-coupled source and load the
current has no return, the IF nodes charge up and the references starve.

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
w = finger width x nf. The committed sizing is the area search's (see
"Searched sizing"). The hand first cut below came before it and is kept as
the fixture ``tests/cases/handcut.sizing.tcl`` of the tests worked on its
values.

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

The hand cut had one shared reference on VSS (Rbsw and MBSW above). The
fixture now carries in its place the per-side references that the first
cut's rules give the hand cut, two 6 x 0.5 um / 0.15 um diodes with
11.5 x 11.5 um bypasses, but keeps the hand cut's 30 um of xhigh_po for each
feed (the rules give 4 um), so that the resistor tests draw a chain of
three pieces.

First cut
---------

``lib/rocsize/firstcut.tcl`` sizes the cell from long-channel equations and
fixed rules. Its device parameters come from ``benches/device.sp``, a
testbench of single kit devices that the package runs through
``::rocsize::deck::run`` with the model lines of each condition, so that ss
and ff take the kit's low resistor and capacitor parameters as sign-off does.
The module predicts the figures of a sizing at each condition and returns
the sizing that the rules below choose.

.. table:: Procedures in ``::rocsize::firstcut``

   ==========================  =====================================================
   procedure                   returns
   ==========================  =====================================================
   parameters PATH             device parameters read from a device.meas file
   measure CONDITION FOLDER    parameters of one device testbench run at CONDITION
   measure_all FOLDER ?COUNT?  parameters at the three conditions, by name
   size PARAMETERS             dict of ``sizing`` and ``figures``
   run FOLDER                  ``measure_all`` and ``size``, with the parameters
   check FOLDER PENDING        the agreement run below, as printable lines and a
                               verdict
   report RESULT               ``name = value`` lines of the figures
   ==========================  =====================================================

A condition is a dict of process, temp, vdd, res and cap. ``size`` takes
parameters by condition name and needs tt (27 C, 1.8 V), ss_125c_1v62
(125 C, 1.62 V) and ff_m40c_1v98 (-40 C, 1.98 V), the last two with
resistors and capacitors at their low corner. Any further condition counts
for the worst gain and the bias time constants. The sizing file is written
by ``::rocsize::sizing::write``, whose first line names the command, through
a temporary file, so a failed write leaves the old file, and it refuses a
folder.

Device testbench
^^^^^^^^^^^^^^^^

Every device sits at a fixed bias in one operating point, and the MIM
capacitors are read in one AC point at 1 MHz. The deck writes its readings
and its own bias values to ``device.meas``.

.. table:: device.sp

   ===================  ===============================  =================================
   device               bias                             parameters
   ===================  ===============================  =================================
   switch, 12 x 5 um    Vds = 10 mV, Vgs = 1.0 and       Vth and unCox, from 1/Ron as a
                        1.6 V                            straight line in Vgs
   switch, 12 x 5 um    Vgs = 1.6 V and 0 V              Cox and Cgb per area (BSIM4
                                                         cgg), Cov per width (cgdo), Cdb
                                                         per width
   0.42 um diode        0.75 and 0.85 V                  square law of the VBSW device
   2 x 1 um diode       0.75 and 0.85 V                  square law of M6
   6 x 5 um             diode at 0.8 and 1.0 V, and      square law of M3 and M4, with a
                        Vgs = 0.8 V at Vds = 1.5 V       threshold lowered by the drain
   cap_mim_m3_1         10 and 30 um squares             C = Ca (w + dw)(l + dw)
   res_xhigh_po_0p35,   0.1 V, 2 and 20 um long          R = head + slope x L
   res_high_po_1p41
   res_high_po_5p73     0.1 V, 5 and 20 um long          R = head + slope x L
   ===================  ===============================  =================================

Every nfet is 0.15 um long. A straight line through two triode points gives
a threshold below the model's own (0.617 V against 0.708 V at tt), because
it takes up the fall of mobility with gate voltage, and it reproduces Ron at
both points. BSIM4's cgg leaves out the overlap, which it reports apart as
cgdo and cgso. At Vgs = 1.6 V, cgg + cgdo + cgso = 61.1 + 2 x 14.8 =
90.6 fF, and an AC reading of the same gate in a scratch deck, not kept,
gave 90.6 fF. The body of res_xhigh_po has no temperature coefficient in
ngspice, so its slope at tt read 7376 ohm/um at both 27 C and -40 C, and tt
sets the longest bias time constant.

.. table:: Device parameters

   ==========================  ==========  =============  =============
   parameter                   tt          ss_125c_1v62   ff_m40c_1v98
   ==========================  ==========  =============  =============
   Vth, V                      0.617       0.560          0.660
   unCox, uA/V^2               179.5       121.9          258.4
   Cox, fF/um^2                6.78        6.72           6.83
   Cgb, off, fF/um^2           2.52        2.58           2.52
   Cov, fF/um                  0.246       0.238          0.255
   MIM Ca, fF/um^2             2.00        1.78           1.78
   MIM dw, um                  0.150       0.055          0.055
   xhigh_po slope, ohm/um      7376        6270           6270
   xhigh_po head, ohm          -214        -210           -181
   high_po 1.41 slope, ohm/um  230.3       206.7          192.2
   high_po 1.41 head, ohm      277.9       243.1          242.2
   high_po 5.73 slope, ohm/um  56.64       51.15          46.99
   high_po 5.73 head, ohm      72.8        64.0           63.1
   ==========================  ==========  =============  =============

These come from ``::rocsize::firstcut::measure_all build/firstcut_work/all``
in tclsh with the package loaded, on the uncommitted working tree of commit
601a4d5. They are kept with the square-law fits of the diode devices in
``tests/cases/firstcut_parameters.tcl``, and the tt run's ``device.meas`` is
kept as ``tests/cases/firstcut_device.meas``.

With the tt parameters, the 60 um switch at Vgs = 1.3 V, between the two
fitted points, has Ron = 0.15 / (179.45e-6 x 60 x (1.3 - 0.617)) =
20.4 ohm. An operating point of the same device at Vds = 10 mV in a scratch
deck, not kept, gives 18.9 ohm. The line reads 8 percent high between its
points, where the conductance bends above it.

Equations
^^^^^^^^^

Switch on-resistance
   At the peak of the LO, Ron = L / (unCox W (VBSW + Ag - Vth)). Over the
   half period in which a switch conducts, the gate averages
   VBSW + (2/pi) Ag, which gives Ron,eff in the same form.

Conversion gain
   An ideal commutating pair between 50 ohm IF sources and a 50 ohm load has
   a gain of 2/pi^2 (-6.93 dB). The switch resistance adds to the loop, so
   G = (2/pi^2) (100 / (100 + Ron,eff))^2. The equation leaves out Cs, which
   raises the gain by shorting the IF nodes at the LO harmonics.

Gate capacitance and LO divider
   Ag = Abuf Cc / (Cc + Cg). The switch conducts for half the period, so Cg
   is the mean of the inverted gate, Cox W L + 2 Cov W, and the off gate,
   Cgb W L + 2 Cov W. For the hand cut this is 71.4 fF and a ratio of 0.919.
   A copy of conv that also writes v(xdut.g1) and v(xdut.buf_p), run on the
   schematic at commit 806f8b0, gave 0.856 V at G1 against 0.929 V at the
   buffer output (0.92) at tt, 27 C, 1.8 V, as amplitudes of the 915 MHz
   component.

Bias references
   VBSW and VBBUF solve (VDD - V) / R = (beta/2) (V - Vth)^2 with the diode
   fits. For the hand cut at tt they are 0.800 V and 0.765 V, against
   0.803 V and 0.767 V in an operating point of ``cells/mixer.spice`` with
   the LO sources at 0 V, in a scratch deck that is not kept. With the LO
   applied, conv reads VBSW = 0.76 V, because the diode rectifies the LO
   ripple on VBSW. The first cut leaves that out. A per-side reference of
   n fingers takes beta of the fitted 0.42 um finger times n, scaled from
   the fit's 0.15 um to the switch length.

Reference current
   The diode follows a falling IF at once, but on the rising half only the
   reference current lifts the gate node, Cc and the mean switch gate Cg.
   At the 1 dB point the IF on each side moves at up to 2 pi f_IF A, and
   a smaller current holds the negative peaks, so the mean bias sinks. A is
   taken as the open-circuit amplitude per side at the IF power that
   reaches -8 dBm of output at the gain target with 1 dB of compression,
   -8 + 9 + 1 = 2 dBm, 0.563 V. The need is
   I = 2 pi x 10 MHz x 0.563 V x (Cc + Cg), 33.5 uA for the first cut at
   ss, 125 C, 1.62 V, and is worked out at each condition with its own
   capacitances. Each reference runs at the hand cut's density, so its
   voltage stays near 0.80 V at tt, and grows by whole finger pairs until
   its current meets the need of every condition.

Bypass
   The LO reaches each reference node through Rb, and the bypass must
   short it against the diode's small-signal resistance 1/gm, with
   gm = sqrt(2 beta I). Its reactance at 915 MHz is held at half of 1/gm at
   every condition, each with its own MIM density, and the greatest side
   is kept (ff, -40 C, 1.98 V with the capacitors low).

LO buffer
   Each buffer gate receives the open-circuit LO amplitude of 447 mV
   divided by Rt against the 50 ohm source, and then by Cin against the
   buffer gate, whose overlap counts (1 + gain) times. One half of the
   buffer is stepped through an LO period in 32 steps. At each step the
   drain is solved where VDD - RL Id meets it, with
   Id = (beta/2) (Vgs - Vth + eta Vds)^2 in saturation and the triode form
   below. The capacitive currents average to zero, so the mean drain
   voltage gives the driven current. The 915 MHz component of the drain,
   divided by sqrt(1 + (w RL Cload)^2) for the output pole, gives Abuf.
   Cload is Cc in series with Cg, plus the overlap and drain junction of the
   buffer device. For the hand cut this gives 0.907 V at the buffer output
   at tt and 0.805 V at ss, 125 C, 1.62 V, against 0.929 V and 0.809 V
   from the copy of conv above, which gave 0.747 V at G1 at ss. The driven
   supply current is 1.31 mA at tt against 1.43 mA in conv, and the
   quiescent current 0.87 mA against 0.89 mA in conv with the LO at
   -60 dBm (commit 7b983ab).

Swing for compression
   The peak overdrive must reach a fixed multiple k of the RF amplitude at
   op1db, 126 mV for -8 dBm into 50 ohm, so the gate swing needed is
   Vth - VBSW + k x 126 mV. k is calibrated once on the ideal-drive bench
   below at ss, 125 C, 1.62 V with the hand sizing and its per-side gate
   bias, where op1db reaches -8 dBm at 0.565 V of gate amplitude. With
   Vth = 0.560 V and a reference at 0.816 V there, k = 6.51. With the
   shared reference it was 7.63 (0.700 V of gate, VBSW = 0.821 V), and the
   lower k is the per-side bias's gain in compression. With the shared
   reference, on the extracted netlist p1db read
   -7.82 dBm at that condition but -8.65 dBm at ff, 125 C, 1.62 V (see
   "Extracted results"), so the compression row is decided at that
   condition, not at ss. Why it compresses earlier there was not studied,
   and the first cut checks the swing at ss only.

RF short
   Cs must return the RF current on its own, because a user's IF source can
   be inductive at 925 MHz. Its reactance is held under 50 ohm at 925 MHz
   with typical capacitors, the rule of ``sizing::check``. Two 30 um units
   give 3.64 pF and 47.3 ohm, and 53.5 ohm at the low capacitor corner. The
   IF pole of Cs with the 50 ohm source lies near 875 MHz, far above the
   50 MHz IF bandwidth row.

Bias time constants
   Rb (Cc + Cg) and Rbb (Cin + Cg,buf) are held under 20 ns, so that the
   100 ns settle of the benches covers five time constants. The same
   products set the noise corner of the bias resistors,
   1/(2 pi Rb (Cc + Cg)).

LO leakage
   If the LO on one gate were not cancelled by the other, the leakage at RF
   would be Ag w Cgd x 25 ohm, the load in parallel with the source through
   the other switch. Over the period Cgd is Cox W L / 4 + Cov W, half the
   channel while on plus the overlap, which is 30.0 fF for the hand cut.
   Its 0.83 V at the gate at tt then leaks 3.6 mV (-38.9 dBm), so
   one-sided isolation is 38.9 dB, above the 25 dB row.

Ideal-drive compression bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``benches/p1db_drive.sp`` is the p1db bench with the buffer taken out. It
drives the switch core (M1, M2, their dummies, Rb, the gate bias
references with their bypasses, Cc and Cs, written by ``::rocsize::netlist::core`` from the same lines as the
cell's netlist) through Cc from ideal antiphase 915 MHz sines of amplitude
adrv on BUF_P and BUF_N, with the steps and output files of p1db, so that
the p1db post reads it unchanged. It also writes the gate G1, whose
915 MHz amplitude in the -20 dBm reference is the gate amplitude below.
``::rocsize::drive::swing`` runs it at 0.5, 0.6 and 0.7 V of drive and
reads the drive and gate amplitude at which op1db crosses -8 dBm on a
straight line between the bracketing points. It fails when no pair of
points brackets the level or when op1db of a point up to the bracket is a
lower bound.

.. table:: Hand sizing with the shared reference and ideal drive, schematic (working tree of commit 601a4d5)

   ======================  ==========  ===========  ==========  ========
   condition               drive, V    op1db, dBm   gain, dB    gate, V
   ======================  ==========  ===========  ==========  ========
   ss, 125 C, 1.62 V, low  0.70        -9.03        -8.55       0.632
   ss, 125 C, 1.62 V, low  0.75        -8.30        -8.44       0.677
   ss, 125 C, 1.62 V, low  0.80        -7.67        -8.35       0.723
   ss, 125 C, 1.62 V, low  0.85        -7.13        -8.26       0.768
   ss, 125 C, 1.62 V, low  0.90        -6.56        -8.19       0.813
   tt, 27 C, 1.8 V         0.60        -9.75        -8.00       0.548
   tt, 27 C, 1.8 V         0.65        -9.05        -7.89       0.593
   tt, 27 C, 1.8 V         0.70        -8.31        -7.79       0.639
   tt, 27 C, 1.8 V         0.75        -7.66        -7.70       0.685
   tt, 27 C, 1.8 V         0.80        -7.12        -7.63       0.731
   ======================  ==========  ===========  ==========  ========

From the 0.7, 0.8 and 0.9 V points, op1db reaches -8 dBm at 0.776 V of
drive and 0.700 V at the gate at ss, 125 C, 1.62 V, and at 0.726 V and
0.663 V at tt. The 0.05 V steps give a crossing 2 mV lower. The real buffer
gives 0.81 V at its output and 0.734 V at G1 at ss, 125 C, 1.62 V (a copy of
conv that also writes BUF_P, BUF_N and G1, not kept, on the working tree of
commit 601a4d5), which is -7.6 dBm on
the ideal-drive line against -7.82 dBm of p1db on the extracted cell. The
equation with k = 7.63 needs 0.778 V at tt, 0.11 V more than the bench,
because it leaves out the on-resistance, which is lower at tt. The gate
reads a divider of 0.90 with Cc at its low corner (0.716 pF), an effective
Cg of 77 fF.

With the per-side gate bias the crossing moves to lower drive. The table
below comes from ``::rocsize::drive::swing`` in tclsh with the package
loaded, on the hand cut at ss and on the committed sizing at tt, on the
working tree after commit 092200d with the adaptive p1db steps.

.. table:: Ideal drive with the per-side gate bias, schematic

   ==========================  ========  ==========  =========  ========
   sizing and condition        drive, V  op1db, dBm  gain, dB   gate, V
   ==========================  ========  ==========  =========  ========
   hand, ss, 125 C, 1.62 V     0.60      -8.43       -8.74      0.541
   hand, ss, 125 C, 1.62 V     0.65      -7.58       -8.60      0.587
   hand, ss, 125 C, 1.62 V     0.70      -6.85       -8.47      0.632
   committed, tt, 27 C, 1.8 V  0.55      -9.14       -8.01      0.489
   committed, tt, 27 C, 1.8 V  0.60      -8.20       -7.88      0.534
   committed, tt, 27 C, 1.8 V  0.65      -7.45       -7.77      0.579
   committed, tt, 27 C, 1.8 V  0.70      -6.73       -7.68      0.624
   ==========================  ========  ==========  =========  ========

The hand cut reaches -8 dBm at 0.625 V of drive and 0.565 V at the gate at
ss, the point that calibrates k, and the committed sizing at 0.613 V and
0.546 V at tt. The sweep's points at 0.5, 0.6 and 0.7 V bracket both.

Rules
^^^^^

``size`` takes the switch finger count from 2 upwards in steps of 2, sizes
the rest of the cell for each count by the rules below, and returns the
first sizing whose worst predicted gain over the conditions is -9 dB or
more. That target is 1 dB above the row, because the equation reads 0.3 to
0.8 dB below conv on the schematic (table below) and extraction has cost
the hand cut about 0.7 dB at tt and at ss, 125 C, 1.62 V (-8.50 and
-9.41 dB extracted against -7.81 and -8.75 dB on the schematic).

.. table:: Sizing rules

   ==============  ==============================================================
   element         rule
   ==============  ==============================================================
   M1, M2          5 um fingers, 0.15 um long, an even count
   Cc, Cin         smallest square on a 0.5 um grid with C / (C + Cg) at least
                   0.92 at tt, the divider that the hand cut reaches in conv
   Rb, Rbb         longest xhigh_po on a 0.5 um grid whose time constant stays
                   under 20 ns at every condition
   Cs              30 um squares, the fewest per side under 50 ohm at 925 MHz at tt
   M3, M4, RL      the fewest even 5 um fingers whose best load gives the swing
                   that compression needs at ss_125c_1v62, the best load being
                   the high_po length from 1 to 12 um with the most swing there
                   among those whose driven current at ff_m40c_1v98 is under 4 mA
   Rref            10 um, lengthened in 5 um steps only when no buffer qualifies
   Rt              the 0.5 um step nearest 640 ohm at tt
   MB1, MB2, Rbs   the fewest even 0.42 um fingers, at the current density of the
                   hand cut's shared reference at tt, with at least 4 times the
                   least gate area, whose current at every condition reaches
                   the recharge current below; Rbs on the 0.5 um grid
   Cbp             smallest square on a 0.5 um grid whose reactance at 915 MHz
                   is half the reference's 1/gm at every condition
   M6              held from the hand cut (2 x 1 um)
   ==============  ==============================================================

Result
^^^^^^

On the committed parameters the rules give the sizing below, which
``bin/rocsize firstcut design/firstcut.sizing.tcl`` writes. At 12 fingers
the worst predicted gain is -9.41 dB at ss, 125 C, 1.62 V, so the switch
has 14. With the per-side gate bias, compression needs less gate swing,
so the buffer falls to 4 fingers with a longer load.

.. table:: First cut against the hand cut

   ==========  ===================  ===================
   element     first cut            hand cut
   ==========  ===================  ===================
   M1, M2      14 x 5 um / 0.15 um  12 x 5 um / 0.15 um
   Cc          MIM 22 x 22 um       MIM 20 x 20 um
   Rb          xhigh_po 2.5 um      xhigh_po 2.5 um
   MB1, MB2    10 x 0.42 / 0.15 um  one shared, 0.42 /
                                    0.15 um
   Rbs         xhigh_po 3 um        xhigh_po 30 um
   Cbp         MIM 13.5 x 13.5 um   none
   Cs          2 x MIM 30 x 30 um   2 x MIM 30 x 30 um
   M3, M4      4 x 5 um / 0.15 um   6 x 5 um / 0.15 um
   RL          high_po 1.41 x 4.5   high_po 1.41 x 4
   Rbb         xhigh_po 8.5 um      xhigh_po 3 um
   Cin         MIM 12 x 12 um       MIM 15 x 15 um
   Rref, Rt    10 um, 10 um         10 um, 10 um
   ==========  ===================  ===================

The predicted figures at tt are Ron = 12.6 ohm at the peak and 17.8 ohm
effective, 0.765 V at the gate, 177 ohm for Cc at 915 MHz, 47.3 ohm for Cs
(53.5 ohm at the low capacitor corner), an IF corner of 875 MHz, a noise
corner of 8.2 MHz and 38.3 dB of one-sided isolation. The longest bias time
constant is 19.4 ns. At ss, 125 C, 1.62 V the gate swing is 0.662 V against
the 0.558 V needed. Each gate bias reference gives 45.6 uA at tt and
42.9 uA at ss, 125 C, 1.62 V against the 33.5 uA that the recharge needs
there, at 0.800 V, and Cbp has 467 ohm at 915 MHz at tt. Eight fingers on
4 um would give 32.3 uA at ss, 125 C, 1.62 V, short of the need, so the
reference has ten. The first cut was not drawn, so its area is not known.

Agreement with ngspice
^^^^^^^^^^^^^^^^^^^^^^

``make firstcut-check`` measures the device parameters, makes the first
cut, writes its schematic, and runs it against ngspice. Each figure is the
first cut's over the simulation's, and passes within its bound either way.
A ratio outside its bound must stand in the pending list as
``rocsize:firstcut:NAME``, and a listed ratio that passes fails the check.

.. table:: First cut against ngspice (make firstcut-check, commit 5540917)

   =========  ================================  ==========  ==========  ======  ======
   ratio      simulation                        first cut   ngspice     ratio   bound
   =========  ================================  ==========  ==========  ======  ======
   ron        device bench, tt, Vgs 1.569 V     12.54 ohm   12.41 ohm   1.011   1.5
   gain       conv, tt, 27 C, 1.8 V             -8.35 dB    -7.99 dB    0.921   1.5
   swing      ideal drive, ss, 125 C, 1.62 V    0.554 V     0.557 V     0.994   1.1
   idd        conv, ff, -40 C, 1.98 V, low      1.75 mA     1.84 mA     0.953   1.5
   =========  ================================  ==========  ==========  ======  ======

With the shared reference (working tree of commit 601a4d5) the ratios were
0.994, 0.873, 1.021 and 0.960.

Ron is compared at the first cut's own peak gate voltage, just above the
fit's upper point of 1.6 V, so that ratio tests the device fit and not the
bias and divider, which the gain and swing ratios take up. The gain ratio
is a ratio of powers. The swing ratio compares the needed gate swing of
the equation with the one at which the ideal-drive bench reaches -8 dBm on
the first cut's own switch core, a sizing other than the hand cut of the
calibration.

The hand cut's predicted and simulated figures on its schematic
(``cells/mixer.spice``, conv through ``::rocsize::deck::fill`` and
``::rocsize::ngspice::batch``, working tree of commit 601a4d5) are below.

.. table:: Hand cut, predicted and conv on the schematic

   =======  =============  ==========  ==========
   figure   condition      predicted   conv
   =======  =============  ==========  ==========
   gain_db  tt             -8.48       -7.81
   gain_db  ss_125c_1v62   -9.09       -8.75
   gain_db  ff_m40c_1v98   -8.01       -7.20
   idd_ma   tt             1.31        1.43
   idd_ma   ss_125c_1v62   1.21        1.32
   idd_ma   ff_m40c_1v98   1.92        2.00
   =======  =============  ==========  ==========

Ron at the peak drive of the hand cut, 1.63 V, is 13.7 ohm by the equation,
where the model gives 14.2 ohm at 1.6 V. The buffer model reads the driven
current 4 to 8 percent low. At ff, -40 C, 1.98 V
it puts the driven current only 0.09 mA above the quiescent one for the
first cut (2.07 against 1.98 mA), while conv on the hand cut's schematic
with nominal resistors and capacitors (commit 7b983ab) rose there from
1.69 to 1.76 mA with the LO applied.

Area search
-----------

``bin/rocsize size`` refines the first cut for the least drawn area with a
bounded Nelder-Mead search written in Tcl (``lib/rocsize/search.tcl``).
tcllib's ``nelderMead`` evaluates one point at a time, so the simplex is
written here to hand the candidates of a step to the evaluation together.
Every step sends its reflection, expansion and both contractions in one
call, and a shrink's points in a second call when the step needs them. The
path is the same as evaluating one candidate at a time, and every candidate
counts against the evaluation limit, a count. The initial simplex is the
start and one vertex per variable at a fixed step of 0.15 in log units, so
a rerun gives the same sizing.

.. table:: Searched variables

   ===========  ==============  ===========================================
   variable     bounds          drawn as
   ===========  ==============  ===========================================
   sw_w         1.12 to 10 um   10 nm grid
   sw_nf        2 to 40         2 round(x/2)
   sw_l         0.15 to 0.5 um  10 nm grid
   cc_w         2 to 30 um      10 nm grid, square, then to the row
   buf_w        1.12 to 10 um   10 nm grid
   buf_nf       2 to 20         2 round(x/2)
   rl_l         1 to 12 um      10 nm grid
   ===========  ==============  ===========================================

The finger widths of the switch pair and the buffer pair start at 1.12 um
rather than at the kit's 0.42 um. A pair carries three second-metal buses
across its fingers, each at least a via wide (0.26 um), and under 1.12 um
they do not fit at the 0.14 um space of met2.2, so the layout module stops
with "finger width is too small for 3 buses" (see "Layout"). The bound is
the least width of the drawable-width list that draws clean.

``make drawable`` draws the committed sizing in one Magic session with the
switch finger, and then the buffer finger, set to each width of the list
(0.42 um to 2.92 um in steps of 0.1 um, then 3 um to 10 um in steps of
0.5 um) and runs Magic's full DRC on each. CI runs it after ``make test``.
Every width from 1.12 um to 10 um draws clean for both pairs, and the seven
widths under 1.12 um stop the build (``make drawable`` at commit fb44735).
Those widths stay in the list as listed misses. The same list drawn in
Magic with the layout module of commit 80871f7, before the bus space
changed, was clean from 1.42 um up for both pairs, and its ten widths up to
1.32 um stopped the build. No met1.2 error was left between 2.2 um and
2.4 um.

The search works on the logarithm of each variable and clips every proposed
point into its bounds. Each point is made drawable before it is evaluated:
finger counts become pairs, lengths and sides snap to a 10 nm grid, and the
Cs side is the least square side that keeps Cs under 50 ohm at 925 MHz
(29.19 um with two units). The RF short is no longer a searched variable.
In the first run (``reports/size_first_run.txt``) its unit count stayed at
two in every evaluation but one opening vertex, which drew 9156 um^2 with
three, and its side stayed between 29.19 um, the rule's least, and 30 um.
The second run's best drew 29.22 um. A larger side adds area and gain
margin, and the gain row kept 0.8 dB to spare at the committed sizing, so
the least side that meets the rule is where the least area lies. The count
is held at the start's and the side at the rule's least, which leaves seven
variables and an opening simplex of eight candidates. Magic's generators centre
each device, so a size of an odd count of 5 nm steps puts its edges off the
5 nm manufacturing grid. In a first attempt on the 5 nm grid (commit
f417b0a, stopped by hand after 22 evaluations), four of 22
candidates (fingers of 5.065 to 5.255 um) failed the layout build's DRC with
168 to 331 errors each (li.5, licon.8, met1.4), and the same sizing drawn
on the 10 nm grid was clean. The simplex keeps the
drawable values, so the sizing holds exactly what was drawn. Rb, Rbb, Cin
and Rt stay at the start's values. Each step sizes the gate bias references
and their bypasses of every candidate by the first cut's rules (see "Per-side
gate bias"), because the current that a reference must give grows with the
candidate's Cc and switch gate, and a candidate that no reference can bias
fails alone with that reason. From the second
run on, each candidate's Cc and Cin are drawn to the row above the bank
(see "Where the area goes"), and the search keeps the side of the square of
the same capacitance as its coordinate.

Each candidate is written as a schematic, drawn by the layout module in
Magic with its own DRC and resistor check, and extracted by
``signoff extract`` into its own folder, which is the netlist that sign-off
characterises. The candidates of a step are drawn and extracted side by
side, each a ``bin/rocsize build`` process on the runner's workers. Its
area is the drawn bounding box. The runner then runs ``benches/search.sp``
in two ngspice processes per candidate, all with resistors and capacitors
low, and a step of four candidates puts its eight processes on eight
workers in one wave.

.. table:: Evaluation of one candidate

   =========  ==================  ===========================================
   process    condition           transients
   =========  ==================  ===========================================
   ss         125 C, 1.62 V       -20 dBm reference, then Pin = -7 - G
   ff         125 C, 1.62 V       -20 dBm reference, then Pin = -7 - G
   ff         -40 C, 1.98 V       -20 dBm reference (conv), for the current
   =========  ==================  ===========================================

The reference is the conv transient, so it gives the gain, isolation and
current of conv. The bench reads the reference gain G through straight
lines between samples, as p1db does, and places its one compression step at
Pin = -7 - G, where p1db has its first step. The compression there is the gain
of the reference less the gain of the step, both read through the cubic
resample of the figures, and a candidate passes below 1 dB. The linear
reading sits about 0.06 dB under the cubic one, so the step lies that much
above the level of a -8 dBm output, on the safe side. Five transients
replace the nine of the earlier runs (two p1db runs of four and one conv).
ifbw is not simulated in the search. The extracted cells read 1070 MHz or
more at every condition (the hand cut in the CI run at commit 761d0f7),
twenty times the row, and the winner runs it in sign-off.

.. table:: Margins of a candidate

   ===========  =========================================  ===============
   row          margin                                     condition
   ===========  =========================================  ===============
   gain         least gain + 10, in dB                     all three
   op1db        1 - greatest compression at -7 - G, in dB  both at 125 C
   idd          1 - idd / 4 mA                             ff, -40 C
   tau          1 - Rb (Cc + Cg) / 20 ns, first cut's Cg   tt, ss, ff
   area         1 - area / 12000 um^2                      drawn
   ===========  =========================================  ===============

A candidate whose margins are all zero or more scores its area. A failing
one scores 12000 um^2 times one plus its summed shortfall, so it always
ranks behind every pass, and a candidate that fails to draw, extract or
simulate scores worst, with its reason kept. The search returns the
least-area candidate that meets every margin and never a failing one, and
ends with an error naming the least shortfall when none passed.

The search ends on a criterion, on a simplex too small to move (a spread
under 0.01 in log units), on a simplex seen before, or at its evaluation
limit, and the report names which and gives the count of evaluations since
the least feasible area last fell and the simplex spread when it ended. The
criterion holds once 40 evaluations have passed without the least feasible
area falling by more than 0.1 percent (about 5 um^2) and the simplex spans
less than 0.05 in log units around its best vertex. Forty evaluations are
ten steps of four, enough to replace each of the eight vertices, and 0.05
is a third of the opening step. Under 0.05 every vertex has the same finger
counts, because counts one pair apart differ by more up to 40 fingers. A fall
is counted from the area of the last fall, so that small falls that each
miss the threshold still add up. The tests ``search-7.1`` to
``search-7.6`` hold each threshold just inside and just past it.

The compression point was checked against the full p1db bench on four
candidates with ``bin/rocsize evaluate -p1db`` on the working tree after
commit eb2247a, which runs p1db at ss and
ff, 125 C, 1.62 V on each candidate's extracted netlist beside the search's
evaluation. Strong drive is the committed sizing with Cc at 30 um, sixteen
buffer fingers on a 1.6 um load, and longer bias resistors, the widest
compression margin of 22 variants of the committed sizing evaluated in the
session (the others are not kept). Wide buffer is the committed sizing with
eight buffer fingers. Both are kept in ``reports/``.

.. table:: Search margin against p1db, worse of ss and ff at 125 C, 1.62 V

   ==============================  ==============  ===============  ========
   candidate                       compression     op1db + 8 dBm    signs
                                   margin
   ==============================  ==============  ===============  ========
   strong drive                    +0.2463 dB      +1.0487 dB       agree
   committed (evaluation 117)      +0.0007 dB      +0.0621 dB       agree
   wide buffer                     -0.0046 dB      +0.0331 dB       differ
   first cut                       -0.1281 dB      -0.5757 dB       agree
   ==============================  ==============  ===============  ========

The candidates that pass by more than 0.3 dB of op1db, within 0.1 dB, and
fail agree in sign. The wide buffer lies in the band where p1db reads
between -8 and about -7.94 dBm, and the search fails it while sign-off
would pass it (C1 in ``doc/design_review.rst``). A compression margin is
much smaller than the op1db margin it stands for, because compression grew
by only about 0.3 dB for each dB of input near 1 dB. That run printed the
wide buffer's verdict and exited 0; ``-p1db`` now ends with an error when a
candidate differs in sign or cannot be compared (``evaluate-8.1`` to
``evaluate-8.3``).

One evaluation of the committed sizing (evaluation 117 of the second run)
was timed both ways in one session on this 8-core machine, each alone on
the machine after the device bench had run: the code of commit 73f7307 in
a worktree of its own, then the working tree that became commit eb2247a.
Core time is the CPU time of every process that the evaluation started,
drawing and extraction included.

.. table:: One evaluation before and after

   ==================  ===========  ============  ===========  ==========
   evaluation          processes    transients    wall time    core time
   ==================  ===========  ============  ===========  ==========
   p1db, p1db, conv    3            9             109.6 s      228.5 s
   search, search      2            5             82.0 s       134.6 s
   ratio                                          0.75         0.59
   ==================  ===========  ============  ===========  ==========

The wall time of a lone evaluation is that of its longest process, the ff
process of three transients against a p1db process of four. A step of four
candidates gains more, because its eight processes now fit eight workers in
one wave where its twelve ran in two on seven, and its four drawings run
side by side. Both ways read the same gain (-9.19318 dB at ss, 125 C,
1.62 V) and current (2.23154 mA at ff, -40 C, 1.98 V). The compression
margin is 0.0007 dB (0.99928 dB of compression at ss, 125 C, 1.62 V) where
the earlier evaluation gave op1db 0.062 dB above -8 dBm. The step sits
where the straight-line reading of G puts it, 0.06 dB above the cubic one,
as p1db's own step does, so the search fails a candidate that p1db reads
between -8 and about -7.94 dBm. It is stricter than sign-off there, never
looser. The limiter case ``evaluate-7.2`` keeps this as a listed miss (C1
in ``doc/design_review.rst``).

First run
^^^^^^^^^

The first run, ``bin/rocsize size -limit 40 -workers 7`` at commit
88c2bee, started from the first cut and stopped at its limit of 40
evaluations after 2443 s on this 8-core machine. Its report, with every
evaluation, is ``reports/size_first_run.txt``. An evaluation costs nine
transients (two p1db runs of four and one conv run) and about 4.5 minutes of
one core, of which drawing and extraction take about 8 s. Of the wall time,
drawing and extraction took 314 s, run one candidate after another, and the
117 ngspice runs took 2029 s in nine batches on seven workers.

Of the 40 evaluations, five met every searched row, 33 missed the
compression row, one missed the time constant (evaluation 20, with a
29.36 um Cc) and one failed the layout build's DRC (evaluation 32, whose
3.93 um switch fingers drew 24 met3.2 and 16 met4.2 spacing errors in the
layout module's wiring, which is not mended yet).
The first cut itself misses compression by 0.57 dB at ff, 125 C, 1.62 V.
The first pass came at evaluation 8, with wider buffer fingers (5.81 um).
The best, evaluation 16, is below.

.. table:: Best candidate of the first run (evaluation 16, extracted)

   ============  ===================  ======================
   element       first cut            evaluation 16
   ============  ===================  ======================
   M1, M2        14 x 5 um / 0.15 um  14 x 5.32 um / 0.16 um
   Cc            MIM 22 x 22 um       MIM 20.93 x 20.93 um
   Cs            2 x MIM 30 x 30 um   2 x MIM 30 x 30 um
   M3, M4        6 x 5 um / 0.15 um   6 x 5.32 um / 0.15 um
   RL            high_po 1.41 x 3.5   high_po 1.41 x 3.72
   drawn area    6748 um^2            6482 um^2
   ============  ===================  ======================

.. table:: Figures of evaluation 16

   =========================  ==========  ==========  ===========
   condition                  gain_db     op1db_dbm   idd_ma
   =========================  ==========  ==========  ===========
   ss, 125 C, 1.62 V, low     -9.25       -7.96
   ff, 125 C, 1.62 V, low     -8.80       -7.91
   ff, -40 C, 1.98 V, low     -7.86                   2.11
   =========================  ==========  ==========  ===========

Its margins are 0.75 dB of gain, 0.04 dB of compression, 47 percent of the
current limit and 11 percent of the time constant's. The hand cut draws
6338 um^2 but misses the compression row by 0.65 dB at ff, 125 C, 1.62 V,
so the least area found that meets every searched row is 144 um^2 above it.
The Cs banks hold 3640 um^2 of MIM in both, and the search did not leave the
two 30 um units. The last evaluation, at 6309 um^2, missed compression by
0.05 dB, so the search had not converged at its limit.

Evaluation 16 was then taken through ``signoff run`` whole, in a clone of
commit d690714 with its sizing in place of the committed one and the
netlist and layout rebuilt from it. Every binding row was met at all
twelve conditions and over the 40 samples, with the figures below. The
verdict was SIGNOFF FAIL only because the pending row of the compression
row no longer had anything to hold, and the lengthen_one_switch fault was
not caught, as with the hand cut (worst sample 65.96 dB clean). The
committed sizing stayed the hand cut until the second run's sizing was
signed off in CI.

.. table:: Evaluation 16 in signoff run (extracted)

   ============  ==========  ==============================
   row           worst       condition
   ============  ==========  ==============================
   gain          -9.25 dB    ss, 125 C, 1.62 V
   op1db         -7.96 dBm   ss, 125 C, 1.62 V
   ifbw          1070 MHz    all twelve, lower bound
   isolation     69.7 dB     ss, 125 C, 1.98 V
   isolation_mc  65.96 dB    tt, sample 3
   idd           2.11 mA     ff, -40 C, 1.98 V
   area          6481.5 um2  drawn
   gain_choke    -8.79 dB    ss
   lo2           -7.5 dBc    ff, -40 C, 1.98 V (stretch, missed)
   ============  ==========  ==============================

The runner and sign-off read the same figures from the same candidate. The
first cut as extracted in the first run (its first candidate)
was run through the runner and through ``signoff sim signoff/mixer.toml
conv --corner ff --at temp=-40 --at vdd=1.98 --samples 0`` with the
candidate's folders set by ``-D``. The gain read -7.925194 and -7.92519 dB,
the current 2.100691 and 2.1007 mA, and the isolation 72.2792 and 72.2807 dB,
all within 0.01 dB or its equivalent (commit f417b0a).

Second run
^^^^^^^^^^

The second run, ``bin/rocsize size -limit 200 -workers 7 -start
reports/size_second_start.sizing.tcl`` at commit 59928d2, started from the
first run's best sizing (evaluation 16) with Cc and Cin drawn to the row
above the bank. It was stopped by hand after 119 evaluations and about
8300 s, because the 200 evaluations would have run past the time left for
sign-off in the session. It had not converged. Its step and search lines
are ``reports/size_second_run.txt``. The 28 steps spent 802 s drawing and
extracting and 7237 s in 357 ngspice runs on seven workers, about 70 s of
wall time for each evaluation.

Of the 119 evaluations, 84 met every searched row, 33 missed compression and
two missed the time constant. The start drew 5352 um^2 and met every row.
The least area that met every row fell to 5153 um^2 at evaluation 6, then
stayed there until evaluation 77 (5148 um^2), and went on through 5105,
5099, 5097 and 5095 um^2 to 5068 um^2 at evaluation 117, still falling when
the run was stopped.
Evaluation 117 is the committed sizing (``design/mixer.sizing.tcl``, whose
first line names the run). Its margins in the search were 0.062 dB of
compression at the worse of ss and ff, 125 C, 1.62 V, with every other row
wider (see "Searched sizing").

The running search had the package loaded from commit 59928d2, but each
candidate's drawing reads ``bin/draw-layout.tcl`` and the layout module
from the working tree, which changed twice during the run. From step 4 the
drawing no longer ran the resistor check, which had moved out of the layout
build, and the running search predates the search's own call of it. From
step 9 the gate stack of the switch pair sat where the mended rule of the
floorplan review puts it (F2 in ``doc/design_review.rst``). Neither change
moves a plate or the drawn area. The committed sizing is drawn by the
committed code, and CI runs its resistor check and guard check.

Third run
^^^^^^^^^

The third run, ``bin/rocsize size -limit 40 -report
reports/size_third_run.txt`` at commit eb2247a, had the start and the limit
of the first run: the first cut and 40 evaluations. It ran with the
five-transient evaluation on eight workers, the RF short held at its rule,
and the drawings of each step side by side, and ended at its limit after
1089 s on this 8-core machine. Its report is ``reports/size_third_run.txt``.

.. table:: The first and third runs, 40 evaluations from the first cut

   ====================================  ===================  ===================
   figure                                first run            third run
   ====================================  ===================  ===================
   commit                                88c2bee              eb2247a
   workers                               7                    8
   searched variables                    9                    7
   wall time                             2443 s               1089 s
   drawing and extraction                314 s                80 s
   ngspice processes                     117                  80
   transients                            351                  200
   time in ngspice runs                  2029 s               895 s
   the first cut's drawn area            6747.7 um^2          5256.2 um^2
   evaluations that met every row        5                    3
   least feasible area at evaluation 40  6481.5 um^2 (16)     5241.9 um^2 (39)
   ====================================  ===================  ===================

One candidate of the first run failed its drawing and was not simulated, so
it ran 39 candidates of nine transients. A step of four candidates took 93
to 118 s in the third run, its drawing and extraction 8 to 10 s, and the
opening step of eight candidates 148 s for its sixteen processes in two
waves. The areas differ for reasons beyond the search. Cc and Cin have
been drawn to the row above the bank since the second run, and the RF short
now sits at its least side, which together moved the first cut from 6747.7
to 5256.2 um^2 before any step. The compression row is now judged at the
step, about 0.06 dB more strictly than the op1db margin of the first run.
The first cut misses compression in both runs, by 0.57 dB of op1db in the
first and by 0.13 dB of compression in the third. The third run's first
pass came at its sixth evaluation with wider buffer fingers (5.81 um), the
same move as the first run's first pass.

The third run ended at its limit, five evaluations after the least feasible
area last fell by more than 0.1 percent (evaluation 35, 5243.7 um^2;
evaluation 39 drew 1.8 um^2 less) and with a simplex spread of 0.29 in log
units, far from the criterion. Its best, evaluation 39 at 5241.9 um^2, is
174 um^2 above the committed sizing, which the second run reached after 117
evaluations from the first run's best. The committed sizing is unchanged.

Where the area goes
^^^^^^^^^^^^^^^^^^^

The RF short sets a floor under the drawn area. Each IF side needs 3.44 pF
to stay under 50 ohm at 925 MHz, which at 2 fF/um^2 is 3441 um^2 of MIM for
both sides, without the plates' edge term. Every layout build writes a
report of the drawn area against that bound (``build/floorplan.txt``, whose
committed copy ``reports/floorplan.txt`` sign-off compares with each
build). The layout module records each MIM plate, each ringed device block
and each resistor instance as it draws them, and the report sums their
areas and the part of each device and resistor box that lies outside every
plate. The hand cut's plates were checked by hand: 2 x 20 x 20 um of Cc,
4 x 30 x 30 um of Cs and 2 x 15 x 15 um of Cin are the reported 4850 um^2.

Every device, resistor and wire already sat under the plates or in the
channel between the two rows of plates, so nothing was left to move under
them. The area beyond the plates was the floorplan's own. With square Cc and
Cin, the row above the bank was 75.9 um wide against the bank's 61.1 um,
which left two strips of about 7.4 x 61 um beside the bank empty, and Cin
stood lower than Cc. The rule that now shapes Cc and Cin (see "Layout")
makes the row as wide as the bank. On the first run's best sizing, drawn
at commit ca25696, the change bought 1128 um^2, 17 percent:

.. table:: First run's best sizing in both floorplans, and the committed sizing

   ======================  ===============  ===============  ===============
   figure                  square caps      row to the bank  committed
   ======================  ===============  ===============  ===============
   drawn area              6481.5 um^2      5353.3 um^2      5068.0 um^2
   cell                    75.94 x 85.35    61.16 x 87.53    59.56 x 85.09
   drawn area / bound      1.884            1.556            1.473
   MIM plates              4896.6 um^2      4896.0 um^2      4626.3 um^2
   plates / drawn area     75.5 percent     91.5 percent     91.3 percent
   device blocks           187.9 um^2       187.9 um^2       191.9 um^2
   outside the plates      24.8 um^2        24.8 um^2        24.8 um^2
   resistors               215.7 um^2       215.7 um^2       215.1 um^2
   outside the plates      9.7 um^2         9.7 um^2         9.7 um^2
   open and routing        1584.8 um^2      457.3 um^2       441.6 um^2
   ======================  ===============  ===============  ===============

The committed column is ``reports/floorplan.txt``, which the layout build
of commit ed6fa37 wrote.

The 35 um^2 of devices and resistors outside the plates sit in the channel
and in the 0.84 um gap between the two halves of the bank, where the plates
come down to them. What remains above the bound is the plates themselves.
In the committed sizing Cs holds 3415 um^2 of plate (it meets the rule with
the edge term), and Cc and Cin add 1211 um^2 that the bound leaves out, so
the drawn area is 1.10 times its plates and 1.47 times the bound.


Searched sizing
---------------

The searched sizing is evaluation 117 of the second search run, with the
shared reference. With the per-side gate bias added (section "Per-side gate
bias") it was the committed sizing until the full search from the first
cut replaced it (section "Full search from the first cut"). Every device and resistor of the
searched sizing is drawn as below, and a MIM capacitor of sides w and l is
2 fF/um^2 x (w + 0.15 um)(l + 0.15 um).

.. table:: Searched sizing

   ========================  ======================  ===========================
   element                   drawn                   value
   ========================  ======================  ===========================
   M1, M2                    14 x 5.19 um / 0.16 um  72.66 um total width each
   Rb (two)                  xhigh_po 0.35 x 2.5     as the first cut
   Rbsw, MBSW                xhigh_po 0.35 x 30,     as the first cut
                             0.42 / 0.15 um
   Cc (two)                  MIM 17.8 x 22.23 um     0.80 pF
   Cs                        2 x MIM 29.22 x 29.22   3.45 pF per IF side
                             um per side
   M3, M4                    6 x 6.1 um / 0.15 um    36.6 um total width each
   RL (two)                  high_po 1.41 x 3.48     searched
   M6, Rref                  2 x 1 um / 0.15 um,     as the first cut
                             xhigh_po 0.35 x 10
   Rbb (two)                 xhigh_po 0.35 x 5.5     as the first cut
   Cin (two)                 MIM 9.44 x 22.23 um     0.43 pF
   Rt (two)                  high_po 5.73 x 10       as the first cut
   drawn area                59.56 x 85.09 um        5068 um^2
   ========================  ======================  ===========================

``bin/rocsize compare design/firstcut.sizing.tcl design/mixer.sizing.tcl``
gives each key of the first cut and of the searched sizing with their
ratio. The keys below changed, and the other twelve are equal.

.. table:: First cut against the searched sizing

   ======  =========  ========  =====
   key     first cut  searched  ratio
   ======  =========  ========  =====
   sw_w    5.0        5.19      1.038
   sw_l    0.15       0.16      1.067
   cc_w    22.0       17.8      0.809
   cc_l    22.0       22.23     1.010
   cs_w    30.0       29.22     0.974
   cs_l    30.0       29.22     0.974
   buf_w   5.0        6.1       1.220
   rl_l    3.5        3.48      0.994
   cin_w   14.5       9.44      0.651
   cin_l   14.5       22.23     1.533
   ======  =========  ========  =====

As capacitances, Cc fell to 0.82 of the first cut's, Cin kept its own
(214.6 um^2 of plate with the edge term in both) and Cs fell to 0.95. The
buffer fingers grew by 22 percent while Cc shrank. A smaller Cc passes less
of the buffer's swing to the switch gates and a wider buffer gives more, and
the gate swing sets compression, the row that binds.

.. table:: Extracted netlist with the shared reference, worst of twelve conditions, CI run at commit ed6fa37

   =============  ===============  ==========================  ===========  ==========
   row            worst            condition                   limit        margin
   =============  ===============  ==========================  ===========  ==========
   gain           -9.19 dB         ss, 125 C, 1.62 V           -10 dB       0.81 dB
   op1db          -7.94 dBm        ss, 125 C, 1.62 V           -8 dBm       0.06 dB
   ifbw           1070 MHz or      every condition             50 MHz       lower bound
                  more
   isolation      67.2 dB          ss, -40 C, 1.98 V           25 dB        42.2 dB
   isolation_mc   61.86 dB         tt, sample 1 of 40          25 dB        36.9 dB
   idd            2.23 mA          ff, -40 C, 1.98 V           4 mA         44 percent
   area           5068 um^2        bounding box                12000 um^2   58 percent
   gain_choke     -8.73 dB         ss                          -10 dB       1.27 dB
   lo2 (stretch)  -7.24 dBc        ff, 125 C, 1.98 V           -30 dBc      missed
   =============  ===============  ==========================  ===========  ==========

These are the figures of ``signoff run signoff/mixer.toml`` in ``.ci/run``
on a clean clone of commit ed6fa37 (1307 s on this 8-core machine), on the
netlist that ``signoff extract`` wrote from the layout, with ss and ff at
resistors and capacitors low. Every binding row passed. Compression is the
one active row: at ss, 125 C, 1.62 V it meets -8 dBm by 0.06 dB, where the
search read 0.062 dB on its own extraction of the same candidate. The gain
has 0.81 dB to spare at the same condition, and every other row much more.
The 40 mismatch samples ranged from 61.86 dB over a median of 69.40 dB to
79.26 dB of isolation.

Per-side gate bias
------------------

The earlier committed sizing was the searched sizing above with a gate
bias reference on each IF node in place of the shared one, written by
``bin/rocsize bias reports/shared_reference.sizing.tcl
design/mixer.sizing.tcl``. Each reference is 6 x 0.5 um / 0.16 um on 4 um
of xhigh_po, and each bypass holds the capacitance of an 11.5 um square,
drawn 4.56 x 28.67 um in the row of caps. The row takes the bypass at its
own height, so Cc becomes 13.79 x 28.67 um and Cin 7.3 x 28.67 um with
their capacitances kept, and the cell grows from 59.56 x 85.09 um to
59.58 x 91.53 um.

.. table:: Extracted netlist, worst of twelve conditions and of the 40 samples

   ==============  =======================  =======================  ===========
   row             shared reference         per-side references      limit
   ==============  =======================  =======================  ===========
   gain            -9.19 dB (ss, 125 C,     -9.12 dB (ss, 125 C,     -10 dB
                   1.62 V)                  1.62 V)
   op1db           -7.94 dBm (ss, 125 C,    -5.61 dBm (ff, 125 C,    -8 dBm
                   1.62 V)                  1.62 V)
   ifbw            1070 MHz or more         1070 MHz or more         50 MHz
   isolation       67.20 dB (ss, -40 C,     66.89 dB (ss, 125 C,     25 dB
                   1.98 V)                  1.98 V)
   isolation_mc    61.86 dB (sample 1),     57.88 dB (sample 32),    25 dB
                   median 69.40 dB          median 65.48 dB
   idd             2.23 mA (ff, -40 C,      2.33 mA (ff, -40 C,      4 mA
                   1.98 V)                  1.98 V)
   area            5068 um^2                5453 um^2                12000 um^2
   gain_choke      -8.73 dB (ss)            -8.66 dB (ss)            -10 dB
   lo2 (stretch)   -7.24 dBc (ff, 125 C,    -7.20 dBc (ff, 125 C,    -30 dBc
                   1.98 V)                  1.98 V)
   op1db_bound     1 at four conditions     0 at every condition     0
   ==============  =======================  =======================  ===========

The shared reference's column is ``signoff run signoff/mixer.toml`` in the
CI run on a clean clone of commit c0aeff5, and the per-side column is
``signoff run signoff/mixer.toml`` on the working tree of commit 5540917,
whose spec check passed every binding row. The shared reference's op1db
came from the earlier p1db sweep, which ended below 1 dB at four
conditions. The same extracted netlist was run again with the present
sweep (``bin/rocsize sim benches/p1db.sp`` at each corner with its four
temperature and supply pairs), which reads op1db at all twelve conditions
and agrees with sign-off at ss, 125 C, 1.62 V (-7.938 dBm both).

.. table:: op1db on the extracted netlist, dBm

   ==================  ================  ===================  ======
   condition           shared reference  per-side references  change
   ==================  ================  ===================  ======
   tt, -40 C, 1.62 V   -6.19             -3.72                +2.47
   tt, -40 C, 1.98 V   -4.52             -2.36                +2.16
   tt, 125 C, 1.62 V   -7.55             -5.23                +2.32
   tt, 125 C, 1.98 V   -5.63             -3.58                +2.05
   ss, -40 C, 1.62 V   -6.53             -4.03                +2.50
   ss, -40 C, 1.98 V   -4.92             -2.77                +2.15
   ss, 125 C, 1.62 V   -7.94             -5.53                +2.41
   ss, 125 C, 1.98 V   -6.13             -4.06                +2.07
   ff, -40 C, 1.62 V   -6.04             -3.91                +2.14
   ff, -40 C, 1.98 V   -4.44             -2.87                +1.57
   ff, 125 C, 1.62 V   -7.77             -5.61                +2.15
   ff, 125 C, 1.98 V   -5.96             -4.26                +1.70
   ==================  ================  ===================  ======

The least op1db rose by 2.33 dB, from -7.94 dBm at ss, 125 C, 1.62 V to
-5.61 dBm at ff, 125 C, 1.62 V, and compression is no longer the row with
the least margin. The gain rose slightly everywhere. The worst isolation
over the 40 mismatch samples fell by 4.0 dB, because the two references'
threshold mismatch is a gate-bias offset between the switches, and stays
2.9 dB above the 55 dB that the change had to keep. The references add
0.10 mA to the supply current. The change is kept.

At the top p1db step at ss, 125 C, 1.62 V (+6.18 dBm of IF) the mean of VB1
over the window is 0.750 V against 0.810 V at -20 dBm (``bin/rocsize sim
benches/settle.sp build/extracted/mixer.spice ss 125 1.62 -res low -cap low
-set pif_dbm=6.17819`` and ``-set pif_dbm=-20``, on the netlist that
``signoff extract`` wrote at commit 5540917). The reference recharges fast
enough that the bias sinks by 60 mV, not by the 260 mV that a minimum
reference showed in the plan's design review (DR21). Over 300 to 500 ns the same run
reads the gain 0.001 dB and the isolation 0.03 dB away from 100 to 300 ns,
and VB1 the same to 0.1 mV, so the 300 ns runs have settled.

.. table:: IF port current, extracted netlist, -20 dBm of IF

   ====================  ==========  ==========  ============  =============
   condition             out of      out of      into the      per reference
                         IF_P, uA    IF_N, uA    RF load, uA   uA
   ====================  ==========  ==========  ============  =============
   tt, 27 C, 1.8 V       7.9         9.7         50.5          34.0
   ss, 125 C, 1.62 V     10.5        11.8        42.6          32.4
   ff, -40 C, 1.98 V     10.6        12.7        70.2          46.8
   ====================  ==========  ==========  ============  =============

Each reference puts its whole current into its IF node. The conv bench
prints the mean current out of each IF port (iif_p_ua, iif_n_ua), and the
rest leaves through the switches into the RF load, read as the mean of
v(rf) over 50 ohm. The RF output therefore sits 2 to 3.5 mV above ground.
Half the sum is the current of one reference, which the first cut predicts
within 2 percent (33.9, 31.7 and 47.2 uA). The ss and ff rows are sign-off's
conv runs at commit 5540917 and the tt row a ``bin/rocsize sim
benches/conv.sp`` run on the same extracted netlist. The IF source must
take these currents to ground, and with DC-blocked IF ports and RF load the
IF nodes float up and the gain fails (finding C5 of the design review).

Full search from the first cut
------------------------------

The committed sizing is the winner of one search from the first cut,
``bin/rocsize size -start design/firstcut.sizing.tcl -limit 300 -workers 8
-report reports/size_full_run.txt`` at commit 9d0643c. Each step sized the
bias references and bypasses of its candidates by the first cut's rules
(see "Area search"). The run is kept in ``reports/size_full_run.txt``.

.. table:: Full search, first cut to winner

   ===============================  =======================================
   item                             figure
   ===============================  =======================================
   evaluations                      300, of which 102 failed a margin and
                                    none failed to draw or simulate
   steps                            74
   wall time                        11251 s (3.1 h) on 8 workers
   drawing and extraction           705 s
   ngspice                          600 runs of 1500 transients, 9421 s
   ended by                         the evaluation limit
   first cut, evaluated             5809.3 um^2, tau margin +0.029
   winner                           evaluation 288, 4683.8 um^2
   ===============================  =======================================

The machine also ran the single-core model and datasheet work of other
tasks, one niced run at a time, while the search ran. A step took 152 s on
average, against about 120 s in the plan. One conv transient on the
extracted cell with the per-side bias took 60.4 s against 50.2 s with the
shared reference, each on a core of its own at ss, 125 C, 1.62 V (the
pending row on the CI time).

The least feasible area fell to 4995.4 um^2 by evaluation 10, to 4769.2 um^2
by evaluation 34 and to 4701.3 um^2 by evaluation 97. From there it crept:
4688.8 um^2 at evaluation 174 and 4683.8 um^2 at evaluation 288, each of
those falls just over the criterion's 0.1 percent once the smaller ones
before it were added up. The run stopped on its limit 12 evaluations after
the last counted fall, with a simplex spread of 0.154 in log units, which
is ln(14/12): one vertex still held twelve switch fingers where the others
held fourteen. The criterion was not reached. In the last 40 evaluations
the simplex moved sw_w between 5.42 and 5.51 um, Cc between 11.06 and
11.26 um of row width, buf_w between 5.76 and 6.19 um and rl_l between
4.17 and 4.26 um, kept sw_l at 0.16 um and buf_nf at 4, and tried sw_nf
from 12 to 20 in reflections that never passed. Every one of those 40
candidates had compression as its worst margin.

The report's closing sizing line of this run prints the start's bias
references (8 fingers on 3 um, a 9.34 um bypass) with the best point,
because the command then wrote the search's point and not the sizing that
its step had drawn. Commit 8bfcea3 mended that. The committed sizing is
the one that step 71 drew and evaluated (candidate 1), with 4 reference
fingers of 0.5 um on 6.5 um of xhigh_po and a 5.18 um bypass, and its
layout build gives the same 4683.8 um^2.

.. table:: Committed sizing against the first cut and the earlier sizing

   ==========  ==========  ==============  ==============
   key         first cut   earlier         committed
                           committed
   ==========  ==========  ==============  ==============
   sw_w        5.0         5.19            5.51
   sw_l        0.15        0.16            0.16
   sw_nf       14          14              14
   bsw_nf      8           6               4
   rbsw_l      3.0         4.0             6.5
   cc_w        22.0        13.79           11.18
   cc_l        22.0        28.67           15.56
   cbp_w       13.5        4.56            5.18
   cbp_l       13.5        28.67           15.56
   cs_w        30.0        29.22           29.19
   buf_w       5.0         6.1             6.13
   buf_nf      4           6               4
   rl_l        4.5         3.48            4.18
   cin_w       12.0        7.3             9.25
   cin_l       12.0        28.67           15.56
   ==========  ==========  ==============  ==============

As capacitances, Cc fell from 0.80 pF to 0.36 pF per side and the bypass
from 0.27 pF to 0.17 pF. The per-side bias had left op1db 2.4 dB to
spare, and the search spent it on a smaller Cc and a buffer of four fingers
in place of six, until compression bound again.

.. table:: Extracted netlist of the committed sizing, worst of twelve conditions

   =============  ===============  ==========================  ===========  ==========
   row            worst            condition                   limit        margin
   =============  ===============  ==========================  ===========  ==========
   gain           -9.48 dB         ss, 125 C, 1.62 V           -10 dB       0.52 dB
   op1db          -7.85 dBm        ff, 125 C, 1.62 V           -8 dBm       0.15 dB
   ifbw           1070 MHz or      every condition             50 MHz       lower bound
                  more
   isolation      66.89 dB         tt, 125 C, 1.98 V           25 dB        41.9 dB
   isolation_mc   59.53 dB         tt, sample 8 of 40          25 dB        34.5 dB
   idd            1.89 mA          ff, -40 C, 1.98 V           4 mA         53 percent
   area           4683.8 um^2      bounding box                12000 um^2   61 percent
   gain_choke     -9.03 dB         ss                          -10 dB       0.97 dB
   lo2 (stretch)  -10.93 dBc       ff, -40 C, 1.98 V           -30 dBc      missed
   =============  ===============  ==========================  ===========  ==========

These are ``signoff run signoff/mixer.toml`` on the working tree of commit
8bfcea3 with this sizing, its netlist and its layout (spec check 548 s on
this 8-core machine). Every binding row passed, and op1db_bound was 0 at
every condition. The 40 mismatch samples ranged from 59.53 dB over a median
of 64.93 dB to 76.10 dB. Compression and gain are the active rows. The
search's own margins at the winner were +0.025 dB of compression at
-7 - G, +0.52 dB of gain, 53 percent of idd, 59 percent of tau and 61
percent of area. The least op1db is now at ff, 125 C, 1.62 V, where it was
for the earlier committed sizing, and ss at the same temperature and
supply reads 0.09 dB more.

The same start was run twice more with a limit of 12 at commit 8bfcea3,
each in a worktree of its own and one after the other, under ``nice -n 19``
beside the sign-off run below. Both reports hold the same twelve
evaluations, areas, margins and best, and differ only in the wall times
(714 s and 629 s) and the step times. The twelve evaluations are also those
of the first twelve of the full run at commit 9d0643c. Both winners are the
same sizing, the one that the full run's second step drew for evaluation 10
(4995.4 um^2), references included. The first of the two is kept as
``reports/size_rerun.txt``.

Where the least area lies
^^^^^^^^^^^^^^^^^^^^^^^^^

The winner draws 4683.8 um^2, 1.361 times the RF-short bound of
3441.2 um^2, against 1.585 for the earlier committed sizing.

.. table:: Floorplan of the committed sizing

   ====================  ============  ====================================
   part                  area          note
   ====================  ============  ====================================
   Cs, four units        3408.2 um^2   29.19 um squares, the rule's least
   Cc, two               347.9 um^2    11.18 x 15.56 um
   Cin, two              287.9 um^2    9.25 x 15.56 um
   Cbp, two              161.2 um^2    5.18 x 15.56 um
   open and routing      478.6 um^2    the drawn area less the plates
   drawn area            4683.8 um^2   59.50 x 78.72 um
   ====================  ============  ====================================

The width of the cell is the Cs bank, two 29.19 um units and the gap
between them, and no searched variable moves it. The height is the bank,
the channel under the row of caps and the row. The row is 25.6 um wide per
side and as high as Cc, Cbp and Cin of one side need, so each square
micron of those plates costs about 1.16 um^2 of drawn area. What sets the
least area is therefore the RF-short rule, which fixes the bank, and
compression, which holds Cc, and with it the row, where the search left
it.

Under 4500 um^2 the cell must lose 184 um^2, 3.1 um of height. From the
row alone that is 20 percent of Cc, Cbp and Cin together, 79 um^2 of plate
per side. The search found no such Cc that kept compression, and Cin, Rt,
Rb and Rbb are held at the start's values. The change that would reach it
is the RF short. Drawn on both MIM layers of the kit, stacked, its four
units would need about half the footprint if the second layer gives the
same capacitance per area, and the bank would no longer set the width.
Nothing of this was drawn or simulated here. A smaller RF short under the same rule is not open, because
the rule's least side is already drawn. Searching Cin, or a buffer that
drives a smaller Cc to the same swing, would take part of the 184 um^2 but
not, on the figures of this run, all of it.

Layout
------

``make layout`` runs ``bin/draw-layout.tcl`` in Magic with the kit's
``sky130A.magicrc``. It draws ``mixer`` from the committed sizing with
``lib/rocsize/layout.tcl``, writes ``build/gds/mixer.gds``, extracts the cell
into ``build/extract/mixer.spice``, runs Magic's full DRC, and then runs the
guard check on the GDS. A DRC error or a failed guard check fails the build.
``make resistors`` compares every drawn resistor in the extracted netlist
with the schematic. Transistors and MIM capacitors are drawn as plain paint,
and resistors come from the kit's Magic device generators. Nothing is taken
from the kit's cell libraries.

The cell is mirrored about its vertical centre line. M1 and M2 share one
diffusion, with the fingers in units of ABBA and a dummy finger at each end
whose gate and outer diffusion are on VSS. RF is the centre bus over the
fingers, so both drain paths are equal, and G1 and G2 leave on mirrored
sides. M3 and M4 are drawn the same way with VSS as the common strip.

The gate bias references MB1 and MB2 sit under the switch pair, centred on
the same axis. Their sources are on different IF nodes, so no diffusion
holds both. Each device is split into two rows of half its fingers, and
the four rows are stacked in the order MB1, MB2, MB2, MB1, which puts both
centroids at the middle of the block. Every row has a dummy finger at each
end with its gate and outer diffusion on VSS, and every gate is tied to the
drain strip beside it. Drains rise to a first-metal rail above their row
and sources fall to one below it. The IF_P and IF_N buses of the switch
pair come straight down on second metal to the source rails, and each
side's VB trunk, also on second metal, joins the drain rails of its two rows
outside the ring. Where half the fingers is an odd count, a row ends on a
drain beside its dummy, and the gate next to that drain is tied to it below
the row, because a pad above would meet the dummy's.

Each matched pair (M1 and M2, M3 and M4, MB1 and MB2) sits in its own closed
p+ tap ring on VSS. The reference ring reaches VSS through a stack onto the
RF-short bottom plate, or through a strap to the switch ring where the bank
does not reach that far down. The buffer mirror M6 keeps a small ring of its
own, strapped to the reference ring. VSS is the only net that taps the substrate.

The RF-short banks form one block over the switch pair, with a shared VSS
bottom plate on the third metal and one top plate per IF side. Each side's
Cc, bypass cap (Cbp) and Cin sit in that order in a row above that block,
over the buffer pair. A narrow channel between the two capacitor rows
carries the vias that bring the plates down to the devices. The Cbp top
plate drops to second metal and runs down to its side's VB rail, which also
takes the lower end of Rb. The Cbp bottom plate drops onto the IF top plate
of the bank on its side. The feed resistors (Rbs) hang from the VB trunks
in the bias resistor field under the references, with Rref beside Rbs of
the IF_N side. Long bias resistors are split into an odd number of straight
pieces in series.

The searched sizing draws Cc, Cbp and Cin of one side at one common height,
with widths that make their row end where the bank's plates end
(``::rocsize::sizing::fill_row``). Each keeps at least the capacitance of
the square that the search chose for it. Where the row would stand taller
than the 30 um bound of a plate, it stops at 30 um and grows wider instead.

Narrow switch fingers bring the IF stack at the centre of the pair close to
the gate stack beside it. The gate stack therefore moves out to keep 0.3 um
of third-metal space, and the IF stacks narrow to keep 0.3 um between the
two sides. Fingers from 2 um up draw clean (``tests/layout.test``).

The buses of a pair are spaced 0.28 um apart, the met2.3b space of metal
wider than 3 um, which they reach on fingers of about 9.6 um and more.
Below 1.40 um that space leaves a bus narrower than a via, and the buses
close to the 0.14 um of met2.2 instead. The committed sizing keeps the
wider space. With the narrower space, the wiring at the centre of each pair
changes as follows:

* The IF stacks of the switch pair keep their centres at least 0.54 um from
  x = 0, so that their 0.4 um second-metal pads clear the VSS wire there,
  and each IF bus jogs outward to its stack above the row and again below
  it, where it goes down to the reference sources.
* The VSS wires of the buffer pair take the width of the VSS bus where it
  is narrower than 0.4 um, and the tap from the buffer ring to that bus is
  drawn at the bus width.
* The wires from the buffer drain buses to the coupling caps and the loads
  start far enough out that their squared-off ends stay 0.14 um from the
  VSS bus.

Under 1.12 um the three buses do not fit even at 0.14 um, and the module
stops with "finger width is too small for 3 buses". The area search
therefore bounds both finger widths at 1.12 um (see "Area search").

The guard check (``lib/rocsize/guard.tcl``, run by ``bin/check-guard.tcl``)
finds each matched pair by its gate nets in Magic's extraction of a scratch
copy of the cell, takes all diffusion joined to those devices, dummies
included, and requires a p+ tap ring that closes around it, is at least the
drawn 0.29 um wide at its narrowest crossing and reaches the VSS port. It
prints one line per pair and fails with ``guard: PAIR: REASON``. On the
committed sizing, ``make layout`` at commit 5540917 printed::

   M1/M2 (G1 G2): ring -3.795 -16.17 3.795 -1.2 um, 0.29 um wide, net VSS
   M3/M4 (GB_P GB_N): ring -4.25 3.89 4.25 11.52 um, 0.29 um wide, net VSS
   MB1/MB2 (VB1 VB2): ring -1.86 -26.17 1.86 -17.27 um, 0.29 um wide, net VSS

``tests/guard.test`` removes the switch ring, cuts one side, moves the ring
to another net, narrows it to 0.28 um (and keeps 0.29 um as a pass), cuts
the reference pair's ring, and gives a missing file and bad arguments. Each
faulted copy fails. The check judges closure on the p+ tap alone, so a cut
in the local-interconnect strap over an intact tap passes. In a GDS, which carries no ports, a ring
cut off from VSS but carrying a VSS label of its own would pass; that case
is not tested.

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

The committed sizing draws a bounding box of 59.58 um x 91.53 um,
5453.4 um^2, against the 12000 um^2 limit (``make layout`` at commit
5540917). With the shared reference the committed sizing of commit ed6fa37
drew 59.56 um x 85.09 um, 5068 um^2. The bypass caps share the cap row, which
therefore stands 28.67 um tall instead of 22.23 um, and the references and
the feed resistors still fit under the RF-short bank. Each row ends 0.01 um
past the bank, within the rounding of ``fill_row``, which makes the cell
0.02 um wider. The hand cut drew 75.08 um x 84.42 um, 6338 um^2.

Every inner net of the schematic is labelled in the top cell, so Magic's
extraction keeps the schematic's names and a bench can probe them on the
extracted netlist (``v(xdut.g1)``, ``v(xdut.vb1)``). The left half of the
cell carries G1, VB1, GB_P and BUF_N, and the right half their twins.

.. table:: Inner net labels

   ======  ======  ===========================================
   net     layer   place
   ======  ======  ===========================================
   G1, G2  met1    strap from the gate bias resistor to the gate
   GB_P,   met1    gate feed of the buffer pair
   GB_N
   BUF_P,  met2    drain bus drop to the coupling capacitor
   BUF_N
   VB1,    met1    bias rail of its side, joining Rb, Cbp and MB
   VB2
   VBBUF   met1    gate bias rail of the buffer
   ======  ======  ===========================================

signoff's LVS passes with these labels (``signoff run signoff/mixer.toml``
in ``.ci/run`` at commit 3a891ed and later).

LVS in the sign-off command does not compare resistor bodies, so
``make resistors`` does, apart from the layout build. Inside the build it
stopped a layout with LO_P shorted to LO_N before LVS could see it, because
one of the two Rt then ends on the other's net. ``lib/rocsize/resistors.tcl`` reads the schematic and Magic's
extracted netlist, joins resistor pieces in series through unlabelled nets,
and requires each schematic resistor to have exactly one drawn chain of the
same type between the same named nets, with a length within 1 percent. A
chain that ends on a net the schematic does not name fails the check with
that net's name, because the label is then missing. A wrong length on one
resistor of a mirror-image pair (Rb, Rbs, Rbb and RL) is reported under its
own nets, which ``tests/resistors.test`` shows for each of the eight. The
same tests check that every inner label sits on its schematic net, by
comparing the devices on each labelled net with the schematic's, and that
swapping twin labels is seen. A layout drawn with the VB1 and VB2 labels
crossed fails the check, because each Rb then ends on the other side's net.
The two Rbs both come from VDD, so they pair either way there.

Views
-----

Magic writes the LEF abstract of the drawn cell with every layout build,
each port a pin on its own metal and the rest of the metal as obstruction.
The committed copy ``views/mixer.lef`` is taken from the build by
``make views``, and sign-off's rebuilt check compares the two on every run,
while its lef check holds the abstract against the layout.

The xschem symbol ``views/mixer.sym`` has the seven ports in the order of
the subcircuit (VDD, VSS, LO_P, LO_N, IF_P, IF_N, RF), fixed by their pin
numbers, and is netlisted as a call of the subcircuit without a schematic of
its own. ``tests/views.test`` netlists the testbench ``views/mixer_tb.sch``
with ``xschem -n -q`` and compares the instance line with the subcircuit's
port list, and a copy with LO_P and LO_N swapped must differ.


Verilog-A model
---------------

``views/mixer.va`` holds the module ``mixer_va``, a behavioural model of
the cell built from the cell's own elements, for transmitter simulations
around the mixer. ``views/mixer_va.spice`` wraps it as the subcircuit
``mixer`` with the seven ports in the order of ``cells/mixer.spice``, so a
testbench of the cell runs on the model unchanged. OpenVAF compiles the
module into ``build/`` with ``--target_cpu generic``, and the deck loads it
with ``pre_osdi`` in a control block ahead of the circuit. The process
corner selects a ``.lib`` section of the generated parameter file
``views/mixer_va.lib``, named as the runner labels the corner (``tt``,
``ss_reslow_caplow``, ``ff_reslow_caplow``). A corner without a section
fails before any run. The temperature enters through ``$temperature`` and
the supply through V(VDD).

Every transistor of the model (M1, M2, the references MB1 and MB2, the
buffer devices M3 and M4 and the mirror M6) carries the long-channel EKV
current with its bulk on VSS,

   I = 2 n beta Ut^2 [ln^2(1 + exp((Vg - Vt - n Vs) / (2 n Ut)))
   - ln^2(1 + exp((Vg - Vt - n Vd) / (2 n Ut)))],

which is symmetric in drain and source, runs from subthreshold through
saturation to triode, and gives beta (Vg - Vt) of channel conductance at
small drain voltage. Ut is kT/q at ``$temperature``, Vt moves by kt1 per
kelvin from tnom (27 C) and beta scales as (T/Tnom)^ute. The switch
overdrive falls as the IF swings the source, so compression comes out of
the channels and is not written into the model. The references are the
same devices as diodes from VB1 and VB2 to their IF nodes with Rbs, Rb and
Cbp around them, so the bias rides on the IF node, follows it through the
Rb-Cc pole and droops as a peak detector at large IF levels, as the cell
does. The buffer halves are common-source stages with their RL loads to VDD,
which limit at cutoff and in triode and draw their current from VDD. The
rest is linear.

.. table:: Elements of the model

   ==============  ====================================  ==================
   element         model                                 parameters
   ==============  ====================================  ==================
   M1, M2          EKV channel RF to IF_P and IF_N,      sw_beta, sw_vth,
                   half of the gate charge at each end   sw_n, sw_cg
   gate nodes      capacitance to VSS                    cgp
   MB1, MB2        EKV diode VB1 to IF_P, VB2 to IF_N    ref_beta, ref_vth
   Rbs, Rb, Cbp    linear                                rbs, rb, cbp
   Cc, Cs          linear, Cs from each IF node to VSS   cc, cs
   M3, M4, RL      EKV stages with loads to VDD          buf_beta, buf_vth,
                                                         rl
   M6, Rref, Rbb   EKV diode and linear resistors        mirror_beta, rref,
                                                         rbb
   Cin, Rt         linear                                cin, rt
   ==============  ====================================  ==================

The parameter ``drive`` (0 by default) ties G1 to LO_N and G2 to LO_P
through 1 kS, which bypasses the buffer and the coupling for a fixed gate
drive. Only the hand check below uses it.

Fit
^^^

``bin/rocsize fit RUNS`` reads the extracted runs of a sign-off run folder
and writes ``views/mixer_va.lib``. Its starting values come from the
committed sizing and the first cut's device parameters (see "Device
testbench"), which the command measures at tt (27 C), ss (125 C) and ff
(-40 C) and takes back to 27 C with kt1 = -1 mV/K and ute = -1.5. The square
law fits of the diodes give beta/2 and the model beta/2n, so their beta is
multiplied by n = 1.3. Four knobs per corner are then fitted: a factor on
sw_beta, the gate capacitance cgp, ute, and a factor on buf_beta. The
targets are the gain and the current of conv and the op1db of p1db at each
fitted condition, read from the posts that sign-off keeps beside each run,
with the current as 10 log10 of the ratio. The fit takes four Gauss-Newton
iterations from forward differences, with each step clipped to the knob's
bounds, and keeps the iteration of each corner with the least sum of
squares. An extracted op1db that is a lower bound, or a model op1db that
ends its sweep on the step count, stops the fit.

Each corner is fitted at two of its four conditions and only compared at
the other two. The compared pair holds the highest and the lowest op1db of
the corner, so the model must reach them from the other diagonal.

.. table:: Conditions of the fit

   ==========  ================================  ================================
   corner      fitted                            compared only
   ==========  ================================  ================================
   tt, ss, ff  -40 C, 1.62 V and 125 C, 1.98 V   -40 C, 1.98 V and 125 C, 1.62 V
   ==========  ================================  ================================

The element values come from the sizing, so a new sizing needs a new fit.
The committed file came from ``bin/rocsize fit build/signoff/mixer`` on the
sign-off run of the committed sizing (the working tree that became commit
a59c25f, section "Full search from the first cut"). It kept iteration 2 at
tt and iteration 3 at ss and ff. The first fit, on the CI run at commit
a624cca with the earlier sizing, kept iteration 4 at tt and read factors of
0.788, 0.564 and 1.188 on sw_beta.

.. table:: Fitted knobs, fit on the sign-off run of the committed sizing

   ======  ================  ========  ======  =================
   corner  factor on         cgp, fF   ute     factor on
           sw_beta                             buf_beta
   ======  ================  ========  ======  =================
   tt      0.714             53.0      -1.02   1.063
   ss      0.683             58.1      -1.19   0.890
   ff      1.658             92.6      -1.42   1.046
   ======  ================  ========  ======  =================

cgp stands for the extracted wiring on the gate nodes, which lowers the LO
swing at the gates. Without it the model read op1db about 2 dB above the
extracted cell at every fitted condition (iteration 0 of the same fit).
An earlier fit in a scratch folder, with one threshold shift of switches
and references as the op1db knob, diverged, because the references follow
the switch threshold and the shift barely moved op1db.

Hand check
^^^^^^^^^^

With the buffer bypassed, Cs, Cg, cgp and Cbp at zero and Rb and Rbs at
1e12 ohm, the IF sources see two time-varying conductances in series with
their own 50 ohm, into the 50 ohm load. The output is then the IF times
h(t) = (G1 - G2) / (G1 + G2 + 1/50), where each G is the channel
conductance g in series with 50 ohm, and the gain at flo + fif is ``|h1|^2 / 2``
for the fundamental h1 of h(t). With ideal switches this gives 2/pi^2. At
sw_beta = 80 mS/V, sw_vth = 0.6 V, n = 1.3, 27 C and gates at
0.8 V + 0.8 V sin(2 pi flo t) in antiphase, the closed form gives
-8.348 dB and the model -8.354 dB at -20 dBm through the conv post
(``tests/cases/model_hand.sp``, test ``model-5.1``, which holds them within
0.1 dB). The same closed form moves by -1.06 dB at half that sw_beta and by
+0.56 dB at twice it, so the check catches a factor of 2 in the channel
conductance.

Comparison with sign-off
^^^^^^^^^^^^^^^^^^^^^^^^

``make model-check`` compiles the model, runs conv and p1db on it at the
twelve conditions through the project's runner (one process per bench and
corner, four points each) and reads the extracted gain, op1db and
op1db_bound of the same conditions from sign-off's
``build/signoff/mixer/spec/values.csv``. It prints each difference with its
condition and the worst of each figure, and fails when a difference exceeds
1 dB, when either op1db is a lower bound, or when a row is missing or a
line of the file does not parse. CI runs it after ``signoff run``.

The comparison is also written to ``build/model/check.csv`` for the
datasheet, through a temporary file, and it is written when the comparison
fails as well. The file starts with the command and its commit, the
values file, the first line of ``views/mixer_va.lib`` and the limit, each on
a line of its own, followed by a table with one line per condition. Each
line holds the extracted and model gain and op1db, their differences and the
two op1db bound flags. The previous file is removed before the model is
compiled, so that a check which stops before its comparison (no compiler, a
missing values file, a failed run) leaves no file behind.

.. table:: Columns of the comparison table

   =========================  ================================================
   column                     content
   =========================  ================================================
   corner, temp, vdd          condition (tt, ss, ff, C, V)
   gain_extracted_db          extracted gain, as read from the values file
   gain_model_db              model gain
   gain_difference_db         model less extracted
   op1db_extracted_dbm        extracted op1db, as read from the values file
   op1db_model_dbm            model op1db
   op1db_difference_db        model less extracted
   op1db_bound_extracted      1 where the extracted op1db is a lower bound
   op1db_bound_model          1 where the model op1db is a lower bound
   =========================  ================================================

.. table:: Model against the sign-off run of the committed sizing, make model-check at commit a59c25f

   ======  ======  =====  ========  ========  ======  =========  =========  ======
   corner  temp    vdd    gain,     gain,     diff    op1db,     op1db,     diff
                          extr.     model                extr.      model
   ======  ======  =====  ========  ========  ======  =========  =========  ======
   tt      -40     1.62   -8.345    -8.286    +0.059  -5.261     -5.251     +0.011
   tt      -40     1.98   -8.228    -8.057    +0.171  -4.022     -3.699     +0.323
   tt      125     1.62   -9.000    -9.428    -0.428  -6.768     -7.037     -0.269
   tt      125     1.98   -8.787    -9.050    -0.263  -5.420     -5.077     +0.343
   ss      -40     1.62   -8.693    -8.484    +0.209  -6.236     -6.422     -0.186
   ss      -40     1.98   -8.617    -8.385    +0.232  -4.947     -4.600     +0.346
   ss      125     1.62   -9.479    -9.880    -0.402  -7.759     -8.141     -0.382
   ss      125     1.98   -9.279    -9.509    -0.230  -6.445     -6.293     +0.152
   ff      -40     1.62   -8.156    -7.993    +0.163  -6.062     -6.185     -0.124
   ff      -40     1.98   -8.046    -7.887    +0.159  -4.826     -4.811     +0.015
   ff      125     1.62   -8.983    -8.988    -0.005  -7.850     -8.329     -0.478
   ff      125     1.98   -8.741    -8.811    -0.070  -6.637     -6.608     +0.029
   ======  ======  =====  ========  ========  ======  =========  =========  ======

Gain is in dB and op1db in dBm. The worst gain difference is -0.43 dB at
tt, 125 C, 1.62 V and the worst op1db difference -0.48 dB at ff, 125 C,
1.62 V, both at conditions that were only compared. No op1db on either side
is a lower bound. The model runs took 35 s with one worker on a machine
that was running the test suite beside them. Before the refit, the
parameters fitted to the earlier sizing read op1db 1.07 to 2.72 dB above
this netlist at every condition and failed the check. On the CI run at
commit a624cca with the earlier sizing and its own fit, the worst
differences were -0.54 dB of gain and -0.56 dB of op1db.

The model holds gain and op1db only. In the check on the CI run at commit a624cca its two halves are
exactly matched, so it reads 83 to 126 dB of isolation against 67 to 70 dB
extracted, and its second LO harmonic reads -11 to -16 dBc against -7 to
-11 dBc. Its supply current lies within 5 percent of the extracted (4.8
percent under at tt, -40 C, 1.98 V), and the reference current into IF_P,
which the fit does not target, reads 1.3 to 2.0 times the extracted (6.9 uA
against 3.5 uA at tt, -40 C, 1.62 V). IF bandwidth, noise and mismatch are
not modelled.

Speed
^^^^^

The conv deck of sign-off's typical run (tt, 27 C, 1.8 V) on the extracted
netlist of the committed sizing, and the model's conv deck at the same
condition and stimulus, were each run as one whole ngspice process with one
thread, one after the other in one session, on a machine whose eight cores
were busy with the test suite and a short search. The extracted run took
39.35 s and the model 0.53 s of wall time, a ratio of 74. Both include
loading the models. The extracted gain read -8.5586 dB, as sign-off's, and
the model -8.2983 dB with the parameters of the earlier fit, which were
committed at the time.

Faults
------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is
a deliberate test bug. Sign-off's faults check plants each in a copy of the
project, rebuilds what the patch touches and requires a check that passed to
fail. A fault whose build fails is no catch, so drop_guard_ring runs the
layout build as its command and names the guard's message.

.. table:: Faults

   ===================  ==============================  ==================
   fault                patch                           must fail
   ===================  ==============================  ==================
   halve_switch_width   the sizing loader halves the    spec:gain
                        switch finger width, for the
                        netlist and the layout alike
   lengthen_one_switch  M2 20 percent long in           spec:isolation_mc
                        schematic and layout
   short_lo             a third-metal strap above the   lvs
                        caps joins the bottom plates
                        of the two Cin
   drop_guard_ring      the switch pair drawn without   the layout build
                        its tap ring                    prints the guard's
                                                        message
   ===================  ==============================  ==================

In the CI run at commit ed6fa37 the faults check caught three of the four.
halve_switch_width read -10.63 dB of gain at ss, 125 C, 1.62 V, against
-9.19 dB for the searched sizing, and four of the twelve conditions fell
under -10 dB. short_lo failed LVS with the ports LO_P and LO_N shorted.
drop_guard_ring stopped the layout build with
``guard: M1/M2: no p+ tap ring around it``. lengthen_one_switch was not
caught: its 40 samples read 53.39 dB (sample 32) to 54.85 dB of isolation,
far above 25 dB, and it stays a listed miss in ``signoff/pending``.

The resistor check runs apart from the layout build because short_lo would
otherwise stop the build before LVS, since one Rt then ends on the other LO
net and the check fails on it. Before the search ended, evaluation 6 of the
second run (5153 um^2) went through ``signoff run`` in a clone of commit
ca25696. Every binding row passed there too, the same three faults were
caught, and halve_switch_width read -10.71 dB.

Testbenches
-----------

Conversion
^^^^^^^^^^

``benches/conv.sp`` drives the mixer with two antiphase 50 ohm IF sources at
10 MHz (-20 dBm available, 44.7 mV open-circuit amplitude per side), two
antiphase 50 ohm LO sources at 915 MHz (0 dBm available, 447 mV per side) and
loads RF with 50 ohm. Every tone lies on a 5 MHz grid, so the 200 ns window
from 100 ns to 300 ns holds whole periods of each. The transient has a 50 ps
maximum step and stores from 0, so that the runner's count of time points
covers the settle too (see "Simulation runner"). The deck writes ``v(rf)`` and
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

``benches/p1db.sp`` runs all its transients in one ngspice process, changing
the IF level with ``alterparam`` and ``reset``. The first is the -20 dBm
reference. Its gain G is read inside the deck, and the first step follows at
Pin = -7 - G, the point where an output of -8 dBm would be compressed by
exactly 1 dB and where the search bench has its one step. The deck reads the
compression of each step in the same way and chooses the next level from it
by the plan below, in steps of 2 dB. The guard is 0.1 dB and the count is
seven steps upward, which reach 12 dB above the first step, so that a 1 dB
point up to 10 dB above -7 - G still has a step beyond it.

.. table:: p1db step plan, compression as the deck reads it

   ==========================================  =========================================
   step                                        next step
   ==========================================  =========================================
   first, under 0.9 dB                         2 dB above it
   first, 0.9 dB to 1.1 dB                     2 dB below it, then 2 dB above it
   first, 1.1 dB or more                       2 dB below it, then none
   a later one upward, under 1.1 dB            2 dB above it, unless it is the seventh
   a later one upward, 1.1 dB or more          none
   ==========================================  =========================================

The deck writes each step's ``v(rf)`` to ``p1db_k.dat``, k counting the
transients in the order run from 0 for the reference. It echoes to
``p1db.stim`` the level of each as the re-parsed circuit applied it
(``pif_dbm_k``), the gain it read (``gain_db``) and the count
(``step_limit``). ``bin/rocsize post p1db`` reads every step that
``p1db.stim`` lists, sorts the steps by level and interpolates the crossing
of 1 dB between the two steps around it. When the step below the first is
over 1 dB as well, the crossing lies between it and the reference.

The deck reads G through straight lines between samples, which ngspice does
exactly and the post repeats. The post fails a run in which the two readings
differ by more than 0.005 dB. ngspice's own cubic (``interpolate`` with
``polydegree`` 3) fits each window in absolute time and drops to a quadratic
where that fit fails its check, and it moved G by up to 0.008 dB in the
review, so it is not used. The straight-line reading lies 0.01 to 0.06 dB
under the cubic one of the figures. The first step therefore sits that much
higher than -7 - G, which is the safe side: a design compressed by less than
1 dB at that step reads an op1db of at least -8 dBm. A design compressed by
more than 1 dB there reads no more than that margin above -8 dBm, and the
step below the first places its crossing.

The compression of a step is read the same two ways, and the guard covers
their difference. On the schematic at tt, ss and ff, each at -40 C and
125 C and at 1.62 V and 1.98 V with nominal resistors and capacitors, the
two readings of a step differed by at most 0.0063 dB (``bin/rocsize sim``
with ``benches/p1db.sp`` on ``cells/mixer.spice`` at commit 588e016, each
step read both ways with ``::rocsize::p1db::output``). Without the guard, a
deck that stopped on a reading of 1.003 dB could leave the post with every
step under 1 dB, which would read as a bound. The post never turns a sweep
into a bound that way. op1db_bound is 1 only when all seven steps upward
were run and every step reads under 1 dB. A sweep that ended earlier without
a step over 1 dB fails the run, as do two steps at one level and a step file
without a level in ``p1db.stim``.

The sweep takes from three transients (a first step of 1.1 dB or more and
the step below it) to nine (the reference, the step below the first and
seven upward). A cell whose 1 dB point lies exactly 0, 2, 4 or 6 dB above
-7 - G takes 4, 4, 5 and 6 transients, the reference included, because a
step that reads exactly 1 dB lies within the guard and does not end the
sweep. These counts are those of the limiter stand-ins described below at
0 and 2 dB (``tests/p1db.test`` at commit 588e016) and of two more solved
the same way for 4 and 6 dB, which are not kept. The schematic runs above
took four or five at each of the twelve conditions, 54 in all, where the
earlier plan of three steps took 48.

.. table:: p1db figures

   ==============  =================================================================
   figure          definition
   ==============  =================================================================
   p1db_gain_db    gain at 925 MHz of the -20 dBm reference
   op1db_dbm       output at the input where the gain has fallen by 1 dB, Pin + G - 1,
                   interpolated linearly in input power between steps
   op1db_bound     1 when seven steps upward end before 1 dB of compression;
                   op1db_dbm is then the last step's output, a lower bound
   ==============  =================================================================

The calibration case ``tests/cases/limiter_cubic.spice`` is a stand-in
``mixer`` that applies y = x - c x^3 to the open-circuit IF voltage x and
multiplies it by k times a 915 MHz sine (k = 0.25, c = 0.1274). For
x = X cos(wt) the fundamental is X (1 - 0.75 c X^2), so the gain falls by
1 dB at 0.75 c X^2 = 1 - 10^(-1/20), where the output at 925 MHz is
(k/2) X 10^(-1/20), -8.500 dBm. Its first step reads 1.14 dB, so the step
below it follows, and the bench reads -8.584 dBm (``tests/p1db.test`` at
commit 588e016). The 0.084 dB comes from interpolating between 2 dB steps
across a compression that grows with input power, and it lies on the safe
side. More stand-ins in ``tests/p1db.test`` put the 1 dB point exactly at,
0.02 dB above and 0.02 dB below the first step, exactly at the second,
1.5 dB below the first, 7 dB above it, and 0.4 dB either side of the last
step of the count.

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

Ports
^^^^^

``benches/ports.sp`` reads the port impedances with the LO running at
0 dBm from its two antiphase 50 ohm sources. It runs three transients in
one process. In the first, a -30 dBm probe at 925 MHz (20 mV open-circuit
amplitude) drives RF through the 50 ohm that stands for the load, and the
IF sources sit at 0 V. In the second, the RF probe is off and a -30 dBm
differential probe at 10 MHz drives the IF sources. In the third, both
probes are off and the LO amplitude is raised by 10 percent in phase
(lo_step). The probes run apart because the RF probe lands at 10 MHz on
the IF ports. ``bin/rocsize post ports`` takes the complex single-bin DFT
of each port voltage and of the source voltage behind its 50 ohm over the
usual window, forms the port current as their difference over 50 ohm, and
prints R and X of V/I. A differential figure is the voltage across the
pair over half the difference of the two currents.

A probe at 915 MHz cannot be told apart from the LO within one run, so the
LO input is read in two ways. The lo figures take V/I at the LO tone of the
first run, which is the impedance that the 0 dBm LO source sees. The
lo_probe figures take the differences of V and I at 915 MHz between the
third run and the first, which is the small-signal impedance for a probe in
phase with the LO. The RF probe of the first run puts nothing at 915 MHz on
the LO ports, because it mixes only to 925 MHz plus or minus multiples of
915 MHz.

.. table:: ports figures

   ================================  ===========================================
   figure                            definition
   ================================  ===========================================
   lo_p_r_ohm, lo_p_x_ohm            LO_P at 915 MHz, LO_N driven in antiphase
   lo_n_r_ohm, lo_n_x_ohm            LO_N at 915 MHz
   lo_diff_r_ohm, lo_diff_x_ohm      across LO_P and LO_N at 915 MHz
   lo_probe_p_r_ohm, ..._x_ohm       LO_P for the in-phase step of the LO
   lo_probe_n_r_ohm, ..._x_ohm       LO_N for the in-phase step
   lo_probe_diff_r_ohm, ..._x_ohm    across the pair for the in-phase step
   rf_r_ohm, rf_x_ohm                RF at 925 MHz, IF ports in 50 ohm
   if_diff_r_ohm, if_diff_x_ohm      across IF_P and IF_N at 10 MHz, RF in 50 ohm
   ================================  ===========================================

The method was checked on ``tests/cases/ports_rc.spice``, which puts a
resistor in series with a capacitor from each port to ground, unequal on
the two LO sides. ``tests/ports.test`` holds each R and X within 2 percent
of the network, and the LO pair against the differential impedance that
the two networks give with antiphase 50 ohm sources.

.. table:: Ports bench on the series RC case

   ============  ========================================  ====================
   port          network                                   read
   ============  ========================================  ====================
   LO_P          120 ohm, 2 pF: 120 - j86.97               120.00 - j86.37
   LO_N          80 ohm, 3 pF: 80 - j57.98                 80.00 - j57.58
   LO pair       both sides: 194.92 - j139.67              194.92 - j138.71
   RF            30 ohm, 5 pF: 30 - j34.41                 30.00 - j34.17
   IF pair       200 ohm, 100 pF each side: 400 - j318.31  400.66 - j318.73
   ============  ========================================  ====================

The lo_probe figures of this linear case equal the lo figures to six
digits. The reactances at 915 MHz and 925 MHz read 0.7 percent low. That is the
frequency warping of the trapezoidal integration at the 50 ps step,
(omega h)^2 / 12 = 0.69 percent at 915 MHz, and it applies to the mixer's
figures too.

The hand value of one LO side (``::rocsize::ports::hand``) is Rt in
parallel with Cin in series with the buffer gate, whose load is the first
cut's gate capacitance plus its overlap times one plus the buffer gain, with
Rbb across it. With the first cut's tt parameters of
``tests/cases/firstcut_parameters.tcl`` and the sizing committed before
the full search, Rt is 639.2 ohm, Cin 429.4 fF, the gate load 75.3 fF at a buffer gain of 2.52 and
Rbb 40.4 kohm. The ports runs below were made at commit 4a835fd, on the
schematic with ``bin/rocsize sim benches/ports.sp cells/mixer.spice`` and on
the extracted netlist of the sign-off run at a624cca (the same netlist,
byte for byte, as a fresh extraction at 4a835fd) with ``signoff sim
signoff/mixer.toml conv p1db ifbw ports -j 1 --corner tt --samples 0 --at
temp=27 --at vdd=1.8``.

.. table:: LO input at 915 MHz, tt, 27 C, 1.8 V

   ==================================  ==================  ==================
   source                              one side (ohm)      pair (ohm)
   ==================================  ==================  ==================
   hand value                          599.4 - j139.6      1198.9 - j279.2
   schematic, at the LO                587.5 - j129.5      1175.3 - j259.4
   schematic, small probe              612.2 - j105.4      1223.8 - j211.0
   extracted, at the LO                587.4 - j155.6      1174.9 - j311.2
   extracted, small probe              615.0 - j145.0      1230.0 - j289.2
   ==================================  ==================  ==================

After extraction the small-probe reading lies within 3 percent in R and
4 percent in X of the hand value, and the reading at the LO within 2 percent
in R and 11 percent in X. The two readings differ because the buffer's gate
capacitance and gain change over the LO swing. On the schematic the small
probe reads X 25 percent under the hand value, so the wiring of the gate
node carries a good part of the input reactance. ``tests/ports.test`` runs
the schematic case and holds each side at the LO within 5 percent in R and
15 percent in X of the hand value. The extracted run also read
46.49 - j18.64 ohm at RF and 285.9 - j9.62 ohm across the IF pair (the
schematic read 39.11 - j17.98 and 261.8 - j6.91 ohm). The ports rows of
``signoff/mixer.toml`` run at tt alone, without a bound.

Typical rows
^^^^^^^^^^^^

The locked rows run only at -40 C and 125 C and at 1.62 V and 1.98 V. The
project's stretch rows gain_typical, isolation_typical, idd_typical,
lo2_typical, op1db_typical, op1db_bound_typical, ifbw_typical and
bw_bound_typical run conv, p1db and ifbw at tt with no temperature or supply
given, so at the corner's own 27 C and 1.8 V. They have no bound and give
the datasheet its typical column (DR18 of the design review).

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

Extracted results of the hand cut
----------------------------------

The searched sizing's figures are under "Searched sizing". The extreme corners of the locked limits take resistors and capacitors at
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
At five conditions the compression steps, which then ended at
Pin = -5 - G, stayed under 1 dB, and op1db is the last step's output as a
lower bound, -5.58 to -5.90 dBm.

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

   ================================================  ========  ========  ===========
   change                                            gain_db   lo2_dbc   1830 MHz
                                                                         at RF
   ================================================  ========  ========  ===========
   none                                              -7.49     -8.61     -36.1 dBm
   IF off                                            n/a       n/a       -36.4 dBm
   50 mV at 1830 MHz on both drives, sine phase      -7.50     -8.34     -35.8 dBm
   100 mV at 1830 MHz on both drives, sine phase     -7.51     -7.80     -35.3 dBm
   100 mV at 1830 MHz on both drives, cosine phase   -7.76     -13.13    -40.9 dBm
   gate bias 1.35 V from an ideal source             -10.86    -11.99    -42.9 dBm
   ================================================  ========  ========  ===========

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

Datasheet
---------

``bin/rocsize datasheet`` (``lib/rocsize/datasheet.tcl``) writes
``doc/datasheet.rst`` and its plots in ``doc/datasheet/`` from one or more
sign-off run folders, the first a whole ``signoff run`` with its
``report.json``. ``make datasheet`` gives it ``build/signoff/mixer`` and the
commit at HEAD. Each row is taken whole from the first run that holds it,
and the run labels are printed in the one line that starts with "Made
from", together with the run's verdict. The limits come from the locked limits and the project's
configuration, and the corners' own temperatures and supplies from the
locked limits.

Per row the table gives the limit, the typical figure (tt, 27 C, 1.8 V) from
the row's typical row, the worst figure with its corner, temperature and
supply, the best, the unit and the bench. The worst is the least figure of
a row with a lower limit and the greatest of one with an upper limit. A
figure whose bound row (op1db_bound, bw_bound and their typical rows) reads
1 at the same condition is printed as a lower bound (≥). The isolation_mc
row gives the worst, median and best of its 40 samples, and gain_choke takes
its typical figure from its tt run, which is at 27 C and 1.8 V. An unmeasured
stretch row is printed as not measured only when the run's report says so.
The generator fails on a missing or garbled values file or report, a figure
of the schematic, a row that no run holds, a missing typical figure, a
typical figure at another condition, a figure without a condition and a
sample count other than the row's.

Beyond the rows it gives the ports with the IF ports' DC current from the
typical conv run's post log, the port impedances of the ports rows with the
LO input's hand value beside them, the floorplan report, and four plots from gnuplot and KLayout: the gain against
IF frequency from the ifbw runs, the output power against the available IF
power from the p1db steps, both at tt, 27 C, 1.8 V and at ss and ff at
their own conditions, the 40 isolation samples against the limit, and the
layout drawn from the GDS by ``bin/layout-picture.py`` in the Python that
``$PYTHON_EXE`` names, or else ``python3``. The data of the
first two plots is also printed as tables, so that every plotted figure is
in the text.

The Model section prints the comparison that ``make model-check`` wrote
(``-model PATH`` names another file). It gives the extracted and model gain
and op1db at each of the twelve conditions with their differences, marks a
condition as failing when a difference exceeds the limit of the file or an
op1db is a lower bound, gives the worst difference of each figure with its
condition, and names the fit from the first line of the parameter library.
The command that made the comparison is added to the "Made from" line. A
failed comparison is printed with its failing conditions and is not
refused, so the datasheet of such a run still shows where the model
departs. The generator fails, before any run of its own, when the file is
missing, when a line does not parse or holds a figure that is not a number,
when a difference is not the model's figure less the extracted, when one of
the twelve conditions is missing or another is added, and when the
extracted figures are not those of the datasheet's own run at the same
conditions.

After sign-off, ``.ci/run`` runs ``make model-check`` and then, when
sign-off exited 0, ``make datasheet`` and ``bin/rocsize datasheet-check``,
which fails when any line of the new datasheet differs from the committed
one, the "Made from" line aside. The PNG files are not
compared. Two runs of the generator on the same runs gave identical PNG
files with gnuplot 6.0.

The typical and ports runs add four ngspice processes with ten transients
to a sign-off run. In the ``signoff sim`` run named under "Ports", one at a
time on one core under ``nice`` while eight other simulations shared the
machine, p1db took 184 s, conv 43 s, ifbw 38 s and ports 90 s, 367 s with
the extraction. The generator took 4.5 s before it measured the device parameters for the
hand value itself, with ``benches/device.sp`` at tt, which adds about 6 s.
No CI run with them has been timed.

The committed datasheet is what ``make datasheet`` gave after ``make
model-check``, at commit a59c25f, on the whole ``signoff run`` of the
committed sizing (the working tree that became that commit, with the
typical and ports rows). That run named its typical and ports folders as
the generator reads them. An earlier datasheet, from the sign-off run of
commit a624cca and a ``signoff sim`` run for the typical and ports rows,
was replaced by it.

Simulation runner
-----------------

Rocsize runs its own simulations with the same bench files that sign-off
runs. A run deck is written from a bench in its own folder: the bench's title,
the model lines of the corner (the ``.lib`` section of the process from
sky130.lib.spice, then the kit's resistor and capacitor parameter files where
the corner sets them low or high), the netlist, the bench's circuit with its
relative includes read in place, then ``.param vdd``, ``.param temperature``
and ``.options temp={temperature}``, and last the bench's control section.
The supply must follow the bench's own ``.param vdd=1.8``, because ngspice
takes the last definition of a parameter. Every ngspice process runs on one
thread.

Every point of one bench at one process corner runs in one ngspice process,
which loads the model library once. A point is a set of stimulus levels with
a temperature and a supply. Each point has a control block of its own that
changes into the point's folder, puts every parameter that the bench alters
itself (the IF level of p1db, p1db_drive and search) back to the bench's
default, sets the point's parameters, temperature and supply with
``alterparam``, sets the random seed and runs ``reset``, repeats the bench's
control section, and writes a mark at its end. ngspice seeds its random
numbers from the process id before it reads any setting, so even a single
point sets the seed and parses the circuit again, and every run draws the
same. The run folder is emptied before the deck is written, so that no
earlier output is read as new, and a bench or netlist inside it is refused.
``bin/rocsize sim`` takes a corner and several pairs of temperature and
supply and runs them as points of one process. Different benches at one
corner still run in processes of their own, because loading a second
circuit into a process with ``source`` took 25.8 s against 6.4 s for the
first, in a hand-written deck of one mixer operating point at tt that is not
kept (working tree after commit 601a4d5).

ngspice 45 takes the temperature from the circuit option temp, and
``reset`` reads the circuit again with its ``.temp`` or ``.options`` card.
An ``option temp = 125`` command given before the reset is therefore lost,
and one given after it is lost at the next reset, such as a p1db step's. A
temperature set through a parameter survives every reset. A hand-written
deck of one diode-connected nfet_01v8 (1 um by 0.15 um) at tt, not kept,
showed it on the working tree after commit 73f7307:

.. table:: Supply current of one diode-connected nfet_01v8 at 125 C and 1.62 V

   ======================================================  ===============
   form                                                    i(vdd)
   ======================================================  ===============
   ``.temp 125`` in a process of its own                   -333.092 uA
   ``option temp=125``, then ``reset``                     -376.423 uA
   ``set temp=125``, then ``reset``                        -376.423 uA
   ``reset``, then ``option temp=125``                     -333.092 uA
   ``.options temp={tc}``, ``alterparam tc=125``, reset    -333.092 uA
   ``.temp {tc}``, ``alterparam tc=125``, reset            -333.092 uA
   ======================================================  ===============

The -376.423 uA rows ran at the deck's 27 C. The ``reset``-then-``option``
form reads right once, but it fell back to 27 C at the next reset of the
same deck. The runner uses the ``.options`` form.

``make runner-check`` holds the runner to a process of its own. It extracts
the built layout with ``signoff extract`` and runs, on that netlist with the
ss corner and resistors and capacitors low, conv, p1db and ifbw at 125 C and
1.62 V as a point after a point at -40 C and 1.98 V, conv and p1db also
after a point at 125 C and 1.98 V (a supply change alone), the search bench's
conv point at ff, -40 C, 1.98 V after its compression point at 125 C,
1.62 V, the device bench after a point at -40 C and 1.98 V, and the second
amplitude of a p1db_drive sweep. Each must give every figure to six digits
as a process of its own at that condition. A copy of the conv deck that sets
the temperature with ``option temp`` before each reset must fail the same
comparison, and its log must show both points at -40 C (``runner-1.9``). On
the extracted netlist of the committed sizing (evaluation 117), with the
benches of the working tree after commit 73f7307, conv read a gain of
-9.19318 dB and a current of 1.58195 mA at ss, 125 C, 1.62 V in all three
forms, and p1db -7.93794 dBm, which is also what the earlier runner with
``.temp`` read for the same candidate in the second search run. The
comparison took 3.5 minutes on eight cores and 14.9 minutes of one core
(``make runner-check`` on the working tree after commit 73f7307).

A transient that hangs is stopped by count. After every ``reset``, the
point's and the bench's own, the deck gives ``stop after 60000``, and
ngspice then interrupts any analysis that passes 60000 output points; the
log says "simulation interrupted" and the run fails. A 300 ns transient at
a 50 ps maximum step takes about 6000 points. ``stop after`` counts only the
points that the analysis stores, so the benches store from 0 rather than
from 99 ns, where the settle would have gone uncounted. The figures do not
move: conv on the extracted netlist at ss, 125 C, 1.62 V read the same
gain, isolation, second harmonic and current to every printed digit with
either start (-9.19317574201559 dB of gain). A reset clears the count, so
the guard follows each one. ngspice's ``itl5`` does not limit a transient
(50 allowed 100008 points in a trial), and its other limits (``itl1``,
``itl4``, the least time step) end a run whose operating point or time step
fails, which the log check below catches. No limit in seconds is left, so a
slow machine gives the same verdict as a fast one. ``ngspice-2.9`` stops a
conv run at 100 points, and ``ngspice-2.9a`` passes one at exactly its own
count of points and fails it at one less.

A batch of run folders is run with a fixed number of workers (two by
default), each an ngspice process. Every run finishes before the first
failure in job order is raised, naming the bench, the condition and the log.
A non-zero exit, a line with "error", "timestep too small", "simulation
aborted" or "simulation interrupted" in the log, a point without its mark,
or a missing run deck fails the run, and a figure that a post-processor or
``lib/rocsize/meas.tcl`` cannot find or read as a finite number is an error
that names the bench and the condition. Runs longer than 5 s print a line
when they finish, and a batch prints its count of finished runs every 30 s.
The same batch runs the area search's drawings and extractions, each a
``bin/rocsize build`` process. The runner was reviewed by a fresh reviewer,
whose findings are in the design review under "Simulation runner review".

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

The p1db row counts the four transients per condition of the bench at
commit 761d0f7. The bench now takes three to nine per condition (see
"Compression"), and each transient added costs about 28 s of CPU at 50 ps,
a quarter of the p1db run above.

.. table:: CI wall time

   ==========================================  ==========  =============
   run                                         wall time   machine
   ==========================================  ==========  =============
   clean clone, commit 5fadeb7, 2 cores         790 s       earlier
   clean clone, commit 4521deb, 2 cores         1603 s      later
   clean clone, commit 761d0f7, 2 cores         1839 s      later
   working tree of commit 761d0f7, 8 cores      561 s       later
   clean clone, commit 7ebcc35, 8 cores         1518 s      this session
   clean clone, commit 8d2d41b, 2 cores         3381 s      this session
   ==========================================  ==========  =============

The two-core runs were pinned with ``taskset -c 0,1``. At commit 4521deb
the only sign-off simulations were the 55 conv runs, at 25 ps. At commit
761d0f7 the sign-off simulations took 1309 s and the fault 454 s of the
1839 s. At commit 8d2d41b on two cores ``make test`` took 318 s,
``make runner-check`` 470 s, sign-off's spec 1363 s and its faults 1160 s,
which leaves 219 s of the 60 minutes. Both runs at 7ebcc35 and 8d2d41b were
started with ``env -i`` and an empty HOME.
