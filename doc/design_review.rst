Design review
=============

The plan was reviewed before design work by reviewers who had only the
statement of work and the plan. Each finding below has a failing case worked
through the plan. The table keeps the fix and the test or run that covers it.
Where that run does not exist yet, the row says which later step adds it, and
the item stands in ``signoff/pending``.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Lengthening one switch by 20 percent cannot fail the 25 dB isolation
       row: trials gave 75 to 115 dB healthy and 58 to 61 dB faulted, and a
       gate with no LO at all still gave 35 dB.
     - high
     - The fault is kept as the statement of work names it, against
       isolation_mc, and the design is never unbalanced to make it catch.
       The first cut records the one-sided leakage (about 38 dB), so the
       margin is on paper.
     - The fault lengthen_one_switch in ``signoff/mixer.toml`` runs the 40
       samples on its extracted netlist in every CI run and is not caught.
       In the CI run at commit 761d0f7 the clean netlist read 66.99 to
       84.97 dB (median 74.78 dB) and the faulted one 54.91 to 56.47 dB
       (median 55.34 dB). It stands in ``signoff/pending`` as a listed miss.
       No second entry against a project goal was added, because the faulted
       figure was known before any guard band could be chosen, so no bound
       chosen now could be shown to come from the clean spread alone.
   * - DR2
     - The sign-off simulations overrun 60 minutes of CI on two cores.
     - high
     - 25 ps maximum step and 100 ns settle, each compared once against 10 ps
       and 200 ns. p1db with four transients and ifbw as one multitone
       transient. Processes and transients are counted apart.
     - The measured budget in the design notes. At 25 ps an extracted conv
       run took 54 s on one core of the machine at hand and a whole sign-off
       projected to about 70 minutes on two cores, so the step was raised to
       50 ps with a cubic resample after the review below. The CI wall time
       on two cores and the projection are in the design notes.
   * - DR3
     - A sizing with 0.55 V of gate swing met gain, current and isolation but
       gave -12 dBm of output compression at ss, 125 C, 1.62 V.
     - medium
     - The buffer is sized for at least 0.8 V at its output at ss, 125 C,
       1.62 V.
     - The first cut in the design notes, with 0.809 V at the buffer output
       and 0.747 V at the gate on the schematic. The p1db bench reads
       -7.82 dBm at ss, 125 C, 1.62 V, but -8.65 dBm at ff, 125 C, 1.62 V,
       which fails the row (CI run at commit 761d0f7). The row stands in
       ``signoff/pending``, and the area search must include that condition.
   * - DR4
     - The common-source stages rectify the LO, so a mirror set to 3.8 mA
       reads over 4.4 mA when driven.
     - medium
     - The idd row is held on the driven current. The first cut bounds it by
       2 VDD / RL plus the references, 3.3 mA at 1.98 V.
     - conv's idd_ma at all twelve conditions on the extracted netlist, worst
       at ff, -40 C, 1.98 V.
   * - DR5
     - 39 transients per search evaluation and 300 evaluations take 12 to
       24 hours.
     - medium
     - One conv and one p1db point per search condition, ifbw from the first
       cut, about eight variables, 300 evaluations and 2 hours on 8 cores.
     - The search runs p1db at two conditions and conv at one, nine
       transients a candidate, with nine variables. Its first run of 40
       evaluations is timed in the design notes under "Area search". The
       full run is not made yet.
   * - DR6
     - A search that stops just above a limit on the schematic lands below it
       after extraction.
     - medium
     - The search extracts each candidate and runs its benches on that
       netlist.
     - ``lib/rocsize/evaluate.tcl`` extracts every candidate with
       ``signoff extract`` and runs the benches on that netlist. The runner
       and ``signoff sim`` agree on one candidate within 0.01 dB (design
       notes, "Area search").
   * - DR7
     - The ideal-switch calibration reads the same at 905 and 925 MHz, so a
       swapped sideband or a wrong sense of iso_db and lo2_dbc passes.
     - medium
     - Synthetic tones pass through the same resample and DFT code.
     - ``tests/bench.test``: the two-tone cases and their swap (6.02 dB the
       right way), 17.8 mV at 915 MHz for 25.0 dB, and a 1830 MHz tone.
   * - DR8
     - w=10 nf=6 simulates as 10 um in all while the layout draws six 10 um
       fingers.
     - medium
     - The sizing holds the finger width. The netlist writes w = finger width
       x nf with nf.
     - ``tests/netlist.test`` on the written netlist, and ``tests/layout.test``
       on the extracted width for nf = 1 and nf = 6.
   * - DR9
     - A sweep's lower-bound flag never reaches the datasheet.
     - medium
     - Project stretch rows carry op1db_bound and bw_bound into values.csv.
     - The project stretch rows op1db_bound and bw_bound carry the flags into
       ``spec/values.csv``. In the CI run at commit 761d0f7 bw_bound was 1 at
       all twelve conditions and op1db_bound at five. The datasheet that
       states such a figure as a lower bound is not built yet.
   * - DR10
     - signoff counts a fault whose build fails as no catch, so a guard that
       stops the build cannot catch drop_guard_ring.
     - medium
     - drop_guard_ring is a command fault whose command is the layout build
       and whose message is the guard's.
     - The [[fault]] entry ``drop_guard_ring`` with command ``make -B layout``
       and the guard's message, caught in the faults check (see the
       closing CI run in the design notes, "Faults").

Second review
-------------

A second reading of the plan and the specification gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Cs has no lower bound, and the bench's 50 ohm IF sources also return
       the RF current, so a search could remove the RF short with every row
       still met. On the schematic of commit 806f8b0 with Cs cut to one
       2 um unit, conv read -9.2 dB at worst of tt, ss and ff, while an IF
       source with 100 nH in series read -19.8 dB.
     - high
     - The sizing check refuses a Cs whose reactance at 925 MHz is 50 ohm or
       more (under 3.44 pF per side). The committed Cs is 3.64 pF.
     - ``tests/sizing.test`` with a Cs just past the bound and one just
       inside it, and the project row gain_choke (conv_choke at -10 dB or
       more) in ``signoff/mixer.toml``, which read -8.77 dB at worst on the
       extracted netlist in the CI run at commit 7b983ab.
   * - 2
     - A linear Verilog-A model passes the 1 dB comparison of op1db whenever
       the extracted cell does not reach 1 dB compression in the sweep.
     - medium
     - The model comparison extends the IF levels until both the extracted
       netlist and the model reach 1 dB compression, and fails if either
       sweep ends with its bound flag set.
     - Not built yet. The rule is in the Verilog-A row of
       ``signoff/pending``.
   * - 3
     - The search's p1db point at Pin = -8 - G passes a candidate whose
       output compression point is near -8.9 dBm, and the added failing
       condition repeats the same test.
     - medium
     - The search applies Pin = -7 - G and requires less than 1 dB of
       compression there, so a pass means an output of at least -8 dBm.
     - The search reads op1db from the p1db bench, whose middle step is at
       Pin = -7 - G, at ss and ff, 125 C, 1.62 V.

Search plan review
------------------

A review of the search plan after the first block found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR11
     - The project's runner loaded the ``.lib`` section of the process alone,
       with nominal resistors and capacitors, while sign-off takes both low
       at ss and ff. On one extracted netlist at ss, 125 C, 1.62 V the runner
       read -9.27 dB of gain and sign-off -9.43 dB.
     - high
     - The runner includes the kit's resistor and capacitor parameter files
       after the ``.lib`` section where the corner sets them, and
       ``bin/rocsize sim`` takes ``-res`` and ``-cap``. Search candidates are
       to be extracted with ``signoff extract``.
     - The agreement table in the design notes (-9.42755 dB through both on
       the netlist of commit 3a891ed), and ``tests/ngspice.test`` and
       ``tests/bench.test`` on the corner lines. The candidate extraction
       is in ``lib/rocsize/evaluate.tcl``.
   * - DR12
     - A search point at exactly 1 dB of compression is read about 0.1 dB
       low by a bench that interpolates between 2 dB steps.
     - high
     - p1db gets a step at Pin = -7 - G, the search's own point.
     - ``benches/p1db.sp`` has its middle step at Pin = -7 - G. G is read in
       the deck through straight lines between samples, 0.01 to 0.06 dB under
       the figure's cubic reading, so the step sits on the safe side.
       ``tests/p1db.test`` covers a limiter compressed by exactly 1 dB at the
       step and ones whose 1 dB point lies 0.02 dB above and below it, and
       the cubic limiter calibration. The search runs the p1db bench itself,
       so it reads op1db from that step as sign-off does.
   * - DR13
     - A penalty of area x (1 + shortfall) can rank a failing candidate
       first, and a plain Nelder-Mead returns its lowest vertex.
     - high
     - The search returns the least-area candidate with every margin zero or
       more, and a failing candidate scores above the area limit.
     - ``tests/search.test``: the least-area point seen fails its row and is
       not returned, failing scores lie above the limit and rise with the
       shortfall, and an infeasible problem ends in an error.
   * - DR14
     - One candidate at a time keeps three of eight cores busy, and 300
       evaluations take about 5 hours.
     - high
     - The simplex proposes the candidates of a step side by side.
     - ``tests/search.test``: reflection, expansion and both contractions
       arrive in one call, and the evaluation runs their benches in one
       batch of workers.
   * - DR15
     - Rounding a step can give an odd finger count or a Cs side under the
       RF-short rule, which cannot be drawn.
     - medium
     - Finger counts vary in pairs, the Cs side rises to the rule after
       rounding, and lengths snap to a 10 nm grid, since centred devices of
       an odd count of 5 nm steps failed DRC.
     - ``tests/search.test`` on real sizings. In the first search run no
       candidate on the 10 nm grid failed the device rules, but one with
       3.93 um switch fingers failed met3.2 and met4.2 spacing in the
       layout module's wiring, which the search counted as infeasible.

Bench step and resample review
------------------------------

Two reviews, each given only the statement of work and the change, hunted
faults in raising the bench step from 25 ps to 50 ps. The first worked with
the straight-line resample and found the cubic one as a remedy, and the
second reviewed the cubic resample with the compression bench's in-deck
gain. Rows S1 to S6 are the first review's, rows S7 to S9 the second's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With straight lines at 50 ps, op1db read 0.06 to 0.11 dB low against
       25 ps (-7.907 against -7.824 dBm at 10 ps, ss, 125 C, 1.62 V).
     - medium
     - The resample became cubic.
     - The step table in the design notes: op1db reads 0.025 dB low at 50 ps
       against 10 ps.
   * - S2
     - With straight lines at 50 ps, the gain read 0.034 to 0.062 dB low.
     - low
     - The cubic resample.
     - The step table in the design notes. The gain now reads up to 0.012 dB
       high (S8).
   * - S3
     - op1db at ff, 125 C, 1.62 V read -8.73 dBm, which fails the row at
       any step.
     - high
     - None in the bench. The row stands in ``signoff/pending`` and the area
       search must include the condition.
     - The CI run at commit 761d0f7 (-8.65 dBm).
   * - S4
     - Lengthening one switch leaves isolation near 56 dB, so the fault cannot
       fail the row.
     - high, for the fault
     - None. It is DR1's case, kept as a listed miss.
     - DR1 above.
   * - S5
     - ``set rndseed`` in .spiceinit does not fix the mismatch draws in
       ngspice 45, while ``.option seed`` does.
     - medium, if used
     - None needed. Sign-off writes ``.option seed`` into each run's deck,
       and the project's runner runs no mismatch samples.
     - The decks sign-off writes under ``build/signoff``.
   * - S6
     - At tt, 27 C, 1.8 V and ff, -40 C, 1.98 V the steps end before 1 dB of
       compression, so there is nothing to interpolate.
     - low
     - The bench prints the last output with op1db_bound = 1, a lower bound.
     - ``tests/p1db.test`` (a limiter that never reaches 1 dB) and the
       op1db_bound row.
   * - S7
     - ngspice's ``interpolate`` with ``polydegree`` 3 differs from the
       project's cubic by up to 0.008 dB of gain, which trips the 0.005 dB
       check of the compression bench at tt and ff, -40 C, 1.62 V.
     - high
     - The deck reads its gain through straight lines, which ngspice and the
       post compute alike, and the post checks that reading. The figures stay
       cubic.
     - ``tests/p1db.test`` (p1db-1.5 and the drift case), and all twelve p1db
       runs of the CI run at commit 761d0f7.
   * - S8
     - With the cubic resample at 50 ps the gain reads up to 0.012 dB high
       against 10 ps, because the integration error is no longer hidden.
     - low
     - None with the present margins. The design notes state it.
     - The step table in the design notes.
   * - S9
     - The resample took times that fall back without an error.
     - low
     - It fails such a waveform.
     - ``tests/dft.test`` (dft-3.10).


Simulation runner review
------------------------

The plan has the runner load sky130.lib.spice once per corner, in one
ngspice process for all decks of a condition. The runner instead runs one
process per bench and condition, with the stimulus points of one bench in
that process (see "Simulation runner" in the design notes). A review given
only the statement of work and the change (deck writer, batch runner and
that section, at commit 496e843) hunted faults with a failing case for each.
Rows R1 to R8 are its findings. The runner has since moved to one process
per bench and process corner (commit 58b61e5), and rows R5, R7 and R8 say
what changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Jobs of 6, 1, 1 and 1 s on two workers: the third and fourth started
       after the 6 s job ended. The shell's ``exec`` handed the pipe to a
       redirected ngspice, so the end of the pipe came at once and the
       closing of it waited for the run.
     - medium
     - The shell keeps the pipe and prints ngspice's exit status when it
       ends.
     - ``ngspice-3.7a``: jobs of 4, 1, 1 and 1 s on two workers, the third
       and fourth start before the first ends.
   * - R2
     - A progress line written to a closed channel or a broken pipe raised
       an error before the run was counted, so the batch waited forever.
     - medium
     - The run is counted first, and a failed progress line fails the batch
       after every run has ended.
     - ``ngspice-3.7c``.
   * - R3
     - Writing a deck emptied the run folder, including a netlist kept there,
       and the run then included the deleted netlist.
     - medium
     - A bench or netlist inside the run folder is refused. The folder is
       still emptied, so that no earlier output is read as new.
     - ``deck-3.4a`` and ``deck-3.4b``.
   * - R4
     - A resistor drawn with agauss took a new value at every point and in
       every process, because ngspice seeds from the process id before it
       reads ``set rndseed``.
     - medium
     - Every point runs ``setseed 1`` and ``reset`` before the bench's
       control section, single points too.
     - ``deck-4.6``: three points and two runs of their own draw the same.
   * - R5
     - The plan loads the model library once per corner. Sourcing conv and
       ifbw into one process took 41.0 s against 19.2 s for two processes,
       and ifbw's ``.csparam`` values did not carry over.
     - medium
     - One process per bench and condition was kept at first. Every point
       of one bench at one process corner, temperatures and supplies
       included, now runs in one process, with the temperature set through
       a parameter of the circuit option so that it survives each
       ``reset``. Different benches keep processes of their own.
     - The measurement above, by a script under ``build/`` that is not kept.
       ``make runner-check`` (``runner-1.1`` to ``runner-1.9``) holds each
       point to a process of its own on the extracted cell.
   * - R6
     - A failure at the second point named neither the point nor its place
       in the log.
     - low
     - Each point writes a mark at its end, and a run whose point lacks it
       fails naming the point. The error line itself is still not tied to a
       point, and ngspice's buffered output can place it before the point's
       change of folder.
     - ``ngspice-3.7b``. The tie of an error line to its point is not
       covered.
   * - R7
     - The 600 s limit covered the whole process, so two points of a bench
       could time out where one passed.
     - low
     - The limit was 600 s for each point of the deck. It is now a count
       that ngspice enforces, ``stop after 60000`` after every reset, so it
       applies to each analysis whatever the count of points.
     - ``ngspice-2.9`` and ``ngspice-2.9a``.
   * - R8
     - A point with vdd = 0.9 ran at 0.9 V under the label of its 1.8 V
       condition.
     - low
     - Points could not set vdd or temp at first. Now a point sets both,
       and its figures are read and labelled at the point's own condition.
     - ``deck-2.5a``, ``bench-9.8`` and ``runner-1.1``.

Floorplan and fault review
--------------------------

The searched sizing draws Cc and Cin to fill the row above the RF-short
bank, the gate stack of the switch pair moves for narrow fingers, the
resistor check runs apart from the layout build, a floorplan report is
written, and halve_switch_width and short_lo are planted (commits 59928d2
and aa114f4). A review given only the statement of work and that change
hunted faults with a failing case for each, in
``tests/review_floorplan.test``. The review came after the second search
run had started on 59928d2, so that run used the rule before the mends
below; its winner is drawn by the mended code for sign-off. Rows F1 to F10
are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Switch fingers of 1.4 um to 2.03 um drew the IF stack's second metal
       onto the VSS wire at x = 0, so IF_P, IF_N and VSS extracted as one
       net with DRC clean. Most other widths up to 2.44 um failed met2.2.
     - high
     - The IF stack width keeps its second metal 0.14 um from that wire.
       A first-metal space in the bias references still fails at 2.2 um to
       2.4 um, as it did before the change.
     - ``review-layout-4.*``, ``review-layout-3.narrow_1_5``,
       ``layout-narrow-*``. ``review-layout-3.narrow_2_2`` is a listed miss.
   * - F2
     - The gate stack moved out for every width under 6.6 um, which put the
       switch bias resistor onto the buffer's under a 2.4 um coupling cap.
     - medium
     - The gate stack moves only as far as the third-metal space needs,
       which leaves fingers from about 4.5 um where they were.
     - ``review-layout-5.1``
   * - F3
     - A cap held at its least width left the other as wide as before, so the
       row ran about 1 um past the bank, and the search's small Cc became a
       flat region.
     - medium
     - A held cap leaves the rest of the row to the other, whose height then
       sets both.
     - ``review-fill-1.3``, ``sizing-8.10``
   * - F4
     - Cin drawn 2.55 um wide put the LO drop, 3.3 um in from its outer
       edge, beside the plate, and a 2 um Cc put the two bias resistors on
       each other.
     - medium
     - Neither cap is drawn under 5 um wide.
     - ``review-layout-5.2``, ``review-layout-5.3``
   * - F5
     - The rule moved its own output by 10 nm, and a search started from a
       filled winner started 10 nm off it.
     - low
     - A row already filled is returned as it is.
     - ``review-fill-1.1``, ``review-start-2.*``, ``sizing-8.11``
   * - F6
     - Rounding to 1 nm before the ceiling lost up to 0.5 nm of a side, so
       about one square in nine lost capacitance.
     - low
     - Sides are raised to the 10 nm grid directly, and the rule fails if a
       plate still comes out smaller.
     - ``review-fill-1.2``, ``sizing-8.12``
   * - F7
     - The row could end up to 60 nm short of the bank.
     - low
     - The height is the least on the 10 nm grid whose widths end the row
       no more than 20 nm past the bank. The row can still end 10 nm short,
       which costs no area.
     - ``review-fill-1.4`` is a listed miss.
   * - F8
     - Four 20.6 um units a side meet the RF-short rule with 3394.9 um^2 of
       plate, under the reported bound of 3441.2 um^2.
     - low
     - Kept. The bound is the rule's capacitance over 2 fF/um^2, as the
       area study defines it, and leaves out the plates' edge term.
     - ``review-floorplan-6.1`` is a listed miss.
   * - F9
     - The layout rule did not list the floorplan module, so ``make views``
       could copy a stale report.
     - low
     - The rule lists it.
     - ``review-floorplan-6.2``
   * - F10
     - The pending list still called both planted faults not planted.
     - low
     - The rows are gone.
     - ``review-floorplan-6.3``

Runner per corner and search evaluation review
----------------------------------------------

A review given only the statement of work and the change of commits 58b61e5
and eb2247a (the runner's points at several temperatures and supplies in one
process, the count of time points, the search bench with its five
transients, the side-by-side drawing and the convergence criterion) hunted
faults with a failing case for each. It ran small decks and one extracted
netlist of its own and changed no project file. Rows C1 to C4 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The search places its step at Pin = -7 - G with G read through
       straight lines, 0.06 dB under the cubic reading, so it passes a
       candidate only when p1db reads op1db at about -7.94 dBm or more. The
       committed sizing has 0.0007 dB of compression margin where p1db
       reads 0.062 dB of op1db margin, and 47 of the 84 candidates of the
       second run that met every row had op1db as their binding row with
       less than 0.06 dB to spare.
     - medium
     - None yet. p1db's own step sits at the same place, and a candidate
       compressed over 1 dB there has its crossing read between the lower
       steps, so moving only the search's step could pass a candidate that
       p1db fails. ngspice's ``interpolate`` with ``polydegree`` 3 read the
       reference gain of the committed sizing as 113 dB against -9.19 dB
       (a copy of the search bench on the working tree of commit eb2247a,
       not kept), so the decks keep the straight lines. The search is stricter than sign-off, never looser.
     - ``evaluate-7.1`` (a limiter compressed 1 dB at the step passes and
       reads -7.94 dBm in p1db) and ``evaluate-7.2``, a listed miss (a
       limiter that p1db reads at -7.98 dBm fails the search).
   * - C2
     - Different benches at one corner still load the model library once
       each, and ``make firstcut-check`` loads tt twice for the device
       bench, while the statement of work asks for one load per corner.
     - medium
     - Kept, because a second circuit sourced into a process took 25.8 s
       against 6.4 s, and the Ron point of the first-cut check is placed
       from the first cut that the first load gives. The departure stands
       in ``signoff/pending``.
     - The pending row ``rocsize:runner:library_per_bench``.
   * - C3
     - The count of time points covers stored points only, and no limit in
       seconds is left, so a stand-in ngspice that sleeps before it stores
       a point holds the batch.
     - low
     - None. ngspice's own iteration limits end an operating point or a
       time step that fails, and a hung process that stores nothing is not
       bounded.
     - ``ngspice-2.9b``, a listed miss.
   * - C4
     - With a patience of 40 the criterion cannot end a search limited to
       40 evaluations, because the first pass already counts as a gain.
     - low
     - ``bin/rocsize size`` now defaults to 300 evaluations, the search's
       budget. A run limited to 40 ends at its limit, and its report says
       so.
     - The report of the 40-evaluation run (``reports/size_third_run.txt``).

Per-side gate bias review
-------------------------

Commits 743fdc4 and 092200d bias each switch gate from a reference of its
own. XMB1, a diode-connected nfet_01v8 of eight 0.42 um fingers at the
switch length, has its source on IF_P and is fed from VDD through XRBS1
(res_xhigh_po, 4 um). XCBP1 bypasses VB1 to IF_P, and Rb of M1 hangs from
VB1. M2 has the same on IF_N. The first cut sizes the references for a
recharge current and the bypass for half the diode's 1/gm, and the bypass
plate is drawn in the row of Cc and Cin. A review given only the
statement of work and the change hunted faults on the schematic
(``cells/mixer.spice`` of 092200d against that of c0aeff5), because the
layout of the change is still being drawn. Its short tests are in
``tests/review_bias.test``. Rows C5 to C8 are its findings.

Unless a row says otherwise, a figure comes from
``tclsh bin/rocsize sim DECK NETLIST CORNER TEMP VDD ...``, with
``-res low -cap low`` at ss and ff. Decks other than the project's benches
are copies of conv.sp or p1db.sp changed only as each row says, and were
not kept. The operating points, the 500 ns copies of p1db.sp and the Monte
Carlo runs were written by ``::rocsize::deck::fill`` and run by
``::rocsize::ngspice::batch``, two at a time. A Monte Carlo run sets
``mc_mm_switch=1`` after the model library, which switches on the kit's
mismatch terms, and takes the sample number as the deck's seed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C5
     - Each reference sends 33 to 46 uA into its IF node (operating points
       at tt, ss and ff on conv.sp), so the IF ports must now return DC
       current. With 10 nF DC blocks in series with both IF sides and the
       RF load (conv.sp otherwise unchanged), IF_P and RF
       floated to 1.39 V at tt, 1.22 V at ss, 125 C, 1.62 V and 1.49 V at
       ff, -40 C, 1.98 V, and the gain fell to -9.90 dB at tt and
       -13.31 dB at ss, 125 C, 1.62 V, under the specification's -10 dB.
       The shared reference gave -7.62 dB at tt and -8.52 dB at ss on the
       same bench.
     - high
     - Return the reference current inside the cell. A trial with an
       ideal 2 kOhm resistor from each IF node to VSS held IF_P at 62 mV
       and gave -7.75 dB at tt and -8.59 dB at ss, 125 C, 1.62 V on the
       blocked bench. Until a return is drawn, the port table must state
       that each IF port returns up to 50 uA to ground, and a sign-off
       bench with blocked ports (as ``conv_choke`` is for the IF chokes)
       must hold the gain row.
     - ``review-bias-3.1``, a listed miss (an operating point with the
       blocks, ``tests/cases/op_blocked.sp``). It read IF_P at 1.39 V on the
       change, 0 V on the shared reference and 64 mV with the 2 kOhm trial.
   * - C6
     - The bypass side is taken from the tt MIM density, but the
       greatest diode conductance is at ff, -40 C, 1.98 V with the
       capacitors low, where the plate gives 11 percent less. The committed
       bypass reads 806 Ohm at 915 MHz there against 1/gm of 1488 Ohm, a
       ratio of 1.85 where the rule asks 2. The hand cut gets 1.80.
     - low
     - Size the side at each condition with that condition's MIM density
       and keep the greatest. The square-law conductance itself is sound.
       ngspice read gm = 0.641 mS for XMB1 at that condition (an operating
       point on conv.sp), against 0.672 mS from the first cut.
     - ``review-bias-1.1`` and ``review-bias-1.2``, which pass since the
       rule takes each condition's own density. ``review-bias-1.3`` holds
       the conductance against ngspice.
   * - C7
     - The recharge current is worked out at ss, 125 C, 1.62 V alone and
       then required at every condition. At tt the nominal MIM density
       makes the need 12 percent larger (31.62 uA against 28.19 uA on the
       committed sizing). With a 30.5 um coupling square the rule keeps 14
       fingers on 2 um of xhigh_po, which give 68.07 uA at tt against tt's
       own need of 69.64 uA.
     - low
     - Compare each condition's reference current with that condition's
       own need.
     - ``review-bias-2.2``, which passes since each condition's current
       is held to its own need. ``review-bias-2.1`` holds the committed
       references, and ``review-bias-2.3`` the order of the needs.
   * - C8
     - The rule's statement has the edge reversed. The diode follows a
       falling IF at any rate, and on the rising half the resistor alone
       lifts the gate node. For a sine the slope is the same, so the
       figure is unchanged. The rule also does not keep the mean bias:
       with the reference 14 percent above its need, a 500 ns copy of
       p1db.sp at ss, 125 C, 1.62 V read a mean VB1 - IF_P of 0.788 V at
       -20 dBm, 0.752 V at +3.5 dBm and 0.713 V at +6 dBm of IF. The gain
       then fell 0.56 dB and 0.99 dB, so op1db stays near -3.5 dBm.
     - low
     - Reword the rule's statement. No change to the figure. Done in
       the first cut's comment and in the design notes.
     - The runs in this row. No short test, because the figure does not
       change.

The project keeps C5's port requirement, as the plan's fix for the IF
ports' DC current says: the port table and the datasheet state that each
IF port must return its reference's current to ground. No return is drawn
inside the cell, so ``review-bias-3.1`` stays a listed miss. The first
cut's rules took the fixes of C6 and C7 in commit 7f6bae5, which gave
the committed bypass 11.5 um of side in place of 11 um.

The runs below found no failing case.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - shared reference (c0aeff5)
     - per-side references
   * - worst gain over the twelve conditions (conv.sp)
     - -8.52 dB
     - -8.46 dB
   * - worst isolation over the twelve conditions (conv.sp)
     - 67.70 dB
     - 67.98 dB
   * - worst second LO harmonic over the twelve conditions (conv.sp)
     - -7.49 dBc
     - -7.83 dBc
   * - greatest supply current over the twelve conditions (conv.sp)
     - 2.29 mA
     - 2.38 mA
   * - IF bandwidth at every condition (ifbw.sp)
     - 1070 MHz or more
     - 1070 MHz or more
   * - isolation over Monte Carlo seeds at tt (conv.sp)
     - 64.89 dB worst, 69.80 dB median over seeds 1 to 20
     - 62.02 dB worst, 68.67 dB median over 40 (65.14 dB and 69.48 dB over seeds 1 to 20)
   * - LO at the bias node over IF_P at tt
     - 2.4 mV (VBSW)
     - 29 mV (VB1)
   * - gain read at 100 to 300 ns against 300 to 500 ns, +6 dBm of IF, ss
     - -10.515 dB, -10.523 dB
     - -9.505 dB, -9.506 dB
   * - mean bias 80 to 100 ns after a 10 ns supply ramp, against 300 to 500 ns, ss
     - 0.691 V, 0.814 V
     - 0.780 V, 0.788 V

The twelve conditions are tt, ss and ff at -40 C and 125 C and at 1.62 V
and 1.98 V. The supply current rose by 0.05 to 0.10 mA at each of them,
the two references' own current. The reference pair adds a gate-bias
offset between the switches that the shared reference did not have, with
a threshold spread of 4.6 mV for each reference against 1.0 mV for each
switch by the kit's mismatch slope. The Monte Carlo runs show that it
keeps isolation above 55 dB. The row rule was run on 980 combinations of
bank, Cc, bypass and Cin squares and lost no capacitance, left no plate
under its least width and returned every filled row as it was. On the
committed sizing it raises the row from 22.23 um to 28.24 um, which the
drawn area must carry once the layout is done.
