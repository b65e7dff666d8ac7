Design review
=============

The mixer's design was reviewed once before any design work began. The
review ran concrete cases on the schematic with the kit's models and raised
eight findings, R1 to R8, and a second reading of the design added one more
case. Later reviews of the schematic-level mixer, of the first cells and of
the layout plan added the cases of the last two sections. This document is
the project's record of them. The table below tracks
each finding through the project. It gives the case that failed, its
severity, the change made to the design and the test or run that covers it.
Where that test is not built yet, the row names the key in ``signoff/pending``
that holds it, so you can follow the finding in the output of every CI run.

The mixer's schematic and its five testbenches are built, and every binding
row is met on the schematic. The layout and the faults are not built yet, so
the findings that need them are still open.

The review's budget findings left noise out. Its schematic run of the
starting sizing (Sizing, Mixer sizing) read 20.1 nV/√Hz at 27 °C. The refined
sizing reads 17.55 nV/√Hz to 17.64 nV/√Hz at the five corners on the
schematic, and about 1.3 % more with the loads' body noise that ngspice
leaves out. A hand estimate that includes the RF pair's flicker noise reads
0.970 times the testbench's figure at tt (Gilbert-cell mixer, Noise against
the hand estimate).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A kit PMOS with a fixed gate bias as the reference gave 1.64 uA to
       7.10 uA over the corners. Supply current then reached 70.4 uA and gain
       fell to 11.74 dB.
     - Serious
     - The testbenches use an exact 4 uA source from ``vdd`` into ``ibias``,
       with a diode back to ``vdd``, and the supply testbench prints
       ``iref_ua``. The spread of a future bias generator is studied outside
       CI at ±20 % on ``ibias``.
     - The supply testbench prints ``iref_ua``, and the project's row
       ``reference_current`` holds it to 4 uA within 1 %. On the schematic
       (``signoff run``, 25 December 2026, 09:15 UTC) it reads 4.0000 uA to
       4.0009 uA and ``off_current`` 0.048 nA to 5.51 nA at all 30 points
       (Gilbert-cell mixer, Results on the schematic). Both rows wait in
       ``signoff/pending`` for the extracted netlist. The runs at 3.2 uA and
       4.8 uA belong to ``cesprim:study:crossings``.
   * - R2
     - MSER only passes the reference current, so start-up read 0.84 us at
       sf and ss, -40 °C, 3.0 V with MSER at 2 um and at 0.5 um alike. The
       quarter-width fault cannot fail the start-up row.
     - Serious
     - MSER is drawn at least 2 um wide, so a quarter of it still builds. The
       fault entry is kept and is expected to stand as a listed miss with
       this analysis as its reason, unless a topology is found in which an
       enable-path device sets the start-up time.
     - ``cesprim review mser`` runs the start-up testbench with MSER at
       2 um and at 0.5 um. On 25 December 2026 at 09:55 UTC it read
       0.3620 us and 0.3634 us at sf, -40 °C, 3.0 V, and 0.3717 us and
       0.3734 us at tt, 27 °C, 3.3 V. The quarter width moves the figure by
       under 2 ns, far from the 2 us limit, so the case holds for the
       drawn design too. The fault entry comes with the layout and stays a
       listed miss for this reason (``cesprim:fault:mser_quarter``).
   * - R3
     - An opened tail lowers the supply current to 4.0 uA at tt (4.9 uA at
       ff). The active-current row has only a 60 uA maximum, so it passes.
     - Serious
     - The project adds its own row ``active_current_floor`` (minimum 30 uA on
       ``supply.idd_ua``) to the mixer's configuration, and the tail-open
       fault names it. The locked row is unchanged. The finding also
       proposes a second entry on ``spec:conversion_gain``, while R6 lets
       the fault name the floor alone, so that it needs operating points
       only. The choice is made when the fault is built.
     - The floor row is in the mixer's configuration and reads 41.99 uA
       to 43.41 uA on the schematic at all 30 points (same run). It waits in
       ``signoff/pending`` for the extracted netlist. The fault comes with
       the layout and must be reported caught (``cesprim:fault:tail_open``).
   * - R4
     - Deleting the ring of the RF pair, the quad or the mirror, or the outer
       ring, leaves the devices inside another p+ ring. A check that only
       asks for an enclosing ring passes.
     - Serious
     - The ring-enclosure check reads the layout alone. Each MOS device's
       innermost ring of its kind must lie within a set distance of its
       diffusion, and the block must have its outer ring. No list of
       expected rings is taken from the generator.
     - ``cesprim check rings`` reads the layout alone and takes no list of
       rings. Each device's innermost ring of its kind must lie within
       1.5 um of its diffusion (the grid's farthest is 0.825 um, Primitives,
       Ring-enclosure check). Its tests place an NMOS pair and a PMOS
       device in one layout inside an outer p+ ring, and deleting the
       pair's ring or the PMOS ring must fail, the pair's because the outer
       ring is too far and the PMOS's because the outer ring is of the
       wrong kind. A ring with a gap, a ring of the
       wrong kind and a ring one grid step past the limit fail too. The
       fault ``guard_ring_deleted`` removes the pair's ring in the generator
       and must be caught by the check on the RF pair, which ``signoff``
       reports. The tests that delete each ring of the mixer in turn, and
       the mixer-level fault, come with the mixer layout
       (``cesprim:fault:rf_pair_ring``).
   * - R5
     - Taking the first IF half-cycle peak within 1 dB moved the figure in
       0.5 us steps. Gate-line settling of 0.13 us and 0.35 us both read
       0.53 us, so a model twice too fast passed a 20 % comparison.
     - Moderate
     - Start-up is measured on the IF envelope, as the last exit from ±1 dB
       of its final value. The ``pd`` edge is placed at a fixed IF phase.
     - The start-up testbench takes the envelope from two blocks in
       quadrature, and ``pd`` falls at a fixed IF phase. ``cesprim review
       cdec`` runs it at tt, 27 °C, 3.3 V with CDEC at 0.25 pF, 1 pF and
       2 pF and fails unless the figure grows by more than 10 ns at each
       step. On 25 December 2026 at 09:54 UTC it read 0.171 us, 0.372 us
       and 0.652 us, against gate-line settling of 0.128 us, 0.349 us and
       0.644 us from the same runs. The Verilog-A model with its time
       constant doubled, which must fail the comparison, is held by
       ``cesprim:view:verilog_a``.
   * - R6
     - With 6 us transients, one run of the mixer's configuration held 210
       transients, about 81 CPU minutes. This left about 40 minutes on two
       cores before DRC, LVS, extraction and the primitives.
     - Serious
     - ``signoff`` runs short forms of the testbenches. Long forms run
       outside CI and must agree with the short ones. The tail-open fault
       uses operating points only, and ``make test`` prints the time of
       every stage.
     - Every issue that adds testbenches or faults records the time of
       ``.ci/run`` confined to two cores in its closing note.
       ``cesprim review short-long`` runs each short form against a long
       one at tt, 27 °C, 3.3 V (conversion over four IF periods from 2 us
       to 6 us, offset over 500 LO periods, start-up over 6 us). On
       25 December 2026 at 09:56 UTC they differed by 0.0008 dB in gain,
       0.011 % in THD, under 1e-9 mV in offset and 0 ns in start-up,
       against 0.2 dB, 0.2 %, 1 mV and 20 ns.
   * - R7
     - In ngspice the kit's ``res_xhigh_po`` body ignores its tc1 and tc2.
       On the starting sizing (Sizing, Mixer sizing) ``signoff`` would
       report 15.09 dB, while the coefficient applied gives 13.07 dB at tt,
       125 °C, 3.0 V and 11.63 dB to 11.73 dB with the low resistor
       corner.
     - Serious
     - The sizing applies the coefficients and aims at 13 dB after
       extraction at 125 °C with the low resistor corner. THD is held at
       -40 °C with the high corner by choosing the LO levels and the RF
       common mode with the device sizes. A follow-up schematic sweep of
       the review found such a point, the follow-up point (RF pair 40 um,
       switches 8 um, loads 36 um, LO at 0.9 V and 1.7 V, RF common mode
       1.1 V), on which the sizing's search is centred. An own check scales
       the load lengths with temperature on the extracted netlist.
     - The sizing (``cesprim size mixer``) reads tc1 and tc2 from the
       kit's model card, and its tests catch a coefficient of the wrong
       sign. ``cesprim size mixer --refine`` scales the load length with
       temperature in the schematic transient and holds 13 dB at 125 °C
       with the low resistor and 1.5 % THD at -40 °C with the high one at
       all five process corners (Sizing, Refining by simulation). A
       crossing run at both temperature extremes with both resistor corners
       is recorded there. ``cesprim check tempco`` scales the loads on the
       mixer's netlist and runs the conversion testbench at -40 °C with the
       high resistor and 125 °C with the low one, at all five corners and
       both supplies. On the schematic it reads at least 13.05 dB and at
       most 1.32 % THD (Gilbert-cell mixer, Loads and temperature). Its
       tests fail a netlist with no load and a coefficient of the wrong
       sign before any run. It runs in ``make test`` and stays the ``tool:``
       row ``cesprim:check:tempco`` until it runs on the extracted netlist.
   * - R8
     - A floor of 20 um² per load gives a true 3 sigma of 38.7 mV. A design
       near that value reads above 40 mV about half the time over 30
       samples.
     - Moderate
     - The sizing aims at a true 3 sigma of 30 mV, so w·l is at least
       34 um² per load at a 0.88 V drop, scaled by the square of the drop.
     - The sizing holds each load's w·l over the floor at the simulated
       drop (52.2 um² against 48.8 um² for the refined 37 um loads, Sizing,
       Refining by simulation), and ``tests/test_sizing.py`` tests the
       floor's scaling. The 30-sample offset row is held by
       ``gilbert_mixer:spec:if_offset``, met on the schematic at 21.4 mV,
       and ``cesprim review offset-hand`` holds it within a factor of 2 of
       the hand figure (Gilbert-cell mixer, Offset against the hand
       estimate). A 300-sample run of the offset testbench read a 3 sigma of
       29.2 mV, against the 30 mV aim. The longer Monte Carlo run of the
       extracted block is held by ``cesprim:study:monte_carlo``.
   * - Case 1 of the second reading
     - The own temperature-coefficient check ran only the five process
       corners, which hold the resistor at its typical value. By the
       review's own runs the starting sizing reads 13.1 dB at tt, 125 °C,
       3.0 V with the typical resistor and 11.6 dB with the low one, so the
       check would have passed a block under the 12 dB limit.
     - Serious
     - The resistor corner is separate from the process corner. The check
       runs every 125 °C point with the kit's low resistor corner and every
       -40 °C point with its high corner, under the same limits, so the
       least gain and the least cold headroom are both judged.
     - Fixed in ``cesprim check tempco``, which runs every 125 °C point with
       the low resistor corner and every -40 °C point with the high one. The
       case holds for the starting sizing. In the check's test, loads of
       30 um read 12.66 dB at tt, 125 °C, 3.0 V with the typical resistor and
       11.46 dB with the low one, and the check fails them.

Review of the first cells
-------------------------

The first drawn cells were compared with the kit's own device generators, and
random sizes and random layout mutations were run through ``signoff``. The
cells were clean in DRC and LVS on the grid, but four defects were found.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - No tip implant
     - No ``nfet_g5v0d10v5`` cell drew ``hvntm``, which the kit's
       generators draw and the device model assumes. Neither DRC deck that
       ``signoff`` runs noticed.
     - Every thick-oxide NMOS diffusion is covered by ``hvntm`` grown by
       0.185 um, with gaps under 0.7 um bridged, as Magic derives it.
     - ``cesprim check implants`` on every grid cell in ``make test``, and
       its tests (``hvntm`` deleted or cut back by 0.05 um fails, a
       PMOS-shaped case is not asked for it). The ``tool:`` row
       ``cesprim:check:implants`` names the gap in ``signoff``.
   * - Single-finger gate pad
     - Every single-finger device failed m1.6 on its one-contact gate pad of
       0.29 um by 0.23 um, and the grid held none.
     - The pad is widened to the metal 1 area rule, and the grid holds two
       single-finger devices.
     - ``signoff``'s DRC on the grid, and the size probe of 90 random cells
       on 25 December 2026 (Size grid in the user guide).
   * - Tap without implant
     - A ring tap with its ``psdm`` cut back to 0.025 um, or deleted,
       passed DRC, LVS and ``cesprim check ring-net``.
     - None was needed in the generators, which draw psd.5b. The check now
       holds it.
     - The tests of ``cesprim check implants``, which make both defects
       from a built cell and must fail on each.
   * - Unbalanced pair gates
     - In the extracted RF pair ``g1`` carried 8.77 fF of wiring against
       7.18 fF on ``g2``, and 236 ohm against 354 ohm, because side A had
       both outer straps. Every slot had the dummies' width.
     - Each side is strapped once in each row, and the active fingers stand
       at the device's pitch.
     - The rows ``rf_pair_gate_imbalance`` and ``rf_pair_drain_imbalance``
       (at most 2 %) in ``signoff/primitives.toml``. The old layout read
       2.70 % of gate imbalance, the new one 0.0001 %.

Later cases and the layout plan
-------------------------------

A review of the schematic-level mixer and the first built cells raised three
more cases, and a review of the layout plan, before the layout, raised the
cases of the second table. Each row gives the failing case, its severity, the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Offset at the cold end
     - The offset row runs at tt, and its budget took the load drop at
       27 °C. At -40 °C with the high resistor corner the drop is about
       1.36 times larger. A 100-sample schematic run there read about
       37 mV for mean plus 3 sigma, once the mismatch term that lengthening
       a body shrinks is corrected, against 40 mV. A 30-sample judgement of
       a true 37 mV fails for roughly a third of seed sets.
     - Serious
     - The loads move to the kit's 2.85 um width at the same resistance
       (76 um, about four times the area), and the sizing's offset floor
       takes the drop of the cold end. The schematic is signed off again.
     - ``cesprim review offset-cold`` on the signed-off schematic read
       mean minus and plus 3 sigma of -19.09 mV to +18.83 mV over 100
       fixed-seed samples at tt, -40 °C, 3.0 V with the high resistor
       corner (25 December 2026, 18:19 UTC), about 20.6 mV with the
       mismatch of the drawn size restored, against 40 mV (Gilbert-cell
       mixer, Offset at the cold end). The own temperature check's offset
       run at that point comes with the mixer's faults
       (``cesprim:check:tempco``).
   * - Odd finger count
     - The refined sizing gave the RF pair five fingers a side. Both
       common-centroid styles need an even count, and two rows of five
       (ABABA over BABAB) put three A and two B in one row, so the
       centroids stand a fifth of the row pitch apart in y. The RF pair's rows were measured
       on an older four-finger cell.
     - Serious
     - The sizing takes an even number of fingers of at most 8 um each a
       side, so the RF pair is four fingers of 6.25 um a side
       (``pair_cc2_n_w6p25_l1_f4``) and each switch two fingers of 8 um.
       The grid holds exactly the mixer's cells, and the RF pair's rows run
       on the mixer's own pair.
     - The centroid check's two-axis tests in ``tests/test_centroid.py``:
       a two-row pattern centred in x only fails in y, and five a side
       drawn as ABABA over BABAB fails by 0.73 um in y, a fifth of the
       3.65 um row pitch of the test's 2 um pair.
       ``tests/test_mixer_cells.py`` fails when a cell that the committed
       sizing implies is missing from the grid.
   * - 30-sample sigma
     - The RF pair's offset row (1.2 times the Pelgrom figure) read
       3.19 mV against 3.11 mV over 30 samples, while 200 samples of the
       same cell read 2.77 mV. The standard error of a 30-sample sigma is
       about 13 %.
     - Moderate
     - The row takes 200 samples, and its maximum stays 1.2 times the
       Pelgrom figure of the cell it measures.
     - The row ``rf_pair_offset`` on ``pair_cc2_n_w6p25_l1_f4`` reads
       2.240 mV over 200 samples against 2.78 mV (1.2 times 2.319 mV), in
       ``signoff run signoff/primitives.toml`` on 25 December 2026 at
       18:43 UTC (Primitives, RF pair offset).

The sizing moved once more after these reviews, when the table model was
found to read the RF pair at half its current density (Sizing, The RF pair's
density). The refinement then chose four fingers of 7.5 um a side
(``pair_cc2_n_w7p5_l1_f4``), loads of 73 um and a 1.35 V common mode, and the
figures in the table above are those of the former sizing. On the new pair
the row ``rf_pair_offset`` reads 2.274 mV over 200 samples against 2.54 mV,
1.2 times its Pelgrom figure of 2.117 mV, in ``signoff run
signoff/primitives.toml`` on 25 December 2026 at 19:44 UTC.

.. list-table:: Review of the layout plan
   :header-rows: 1
   :widths: 16 30 8 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Offset at the cold end
     - Loads of 1.41 um by 37 um (52 um²) drop 1.09 V at 27 °C and about
       1.48 V at -40 °C with the high resistor corner, where the true
       3 sigma is about 36 mV to 38 mV. The offset floor of Gilbert-cell
       mixer, Budgets, asks for about 96 um² per load at that drop.
     - Serious
     - As in the first table.
     - As in the first table.
   * - Odd finger count
     - No arrangement of five fingers a side in two rows is common
       centroid.
     - Serious
     - As in the first table.
     - As in the first table.
   * - IF short ends in a crash
     - With ``ifp`` and ``ifn`` on one node the differential IF is exactly
       zero, so ``20*log10`` stops ngspice and ``gain_db`` is never
       printed. A crash is no catch.
     - Serious
     - The conversion testbench floors the fundamental before taking dB and
       guards the THD division, and each fault that changes connectivity
       is run through ``signoff`` once before its entry lands.
     - The zero-IF test deck and the IF-short fault come with the mixer's
       faults (``cesprim:fault:if_short``).
   * - Temperature coefficient
     - The reviewer read tc1 from another model file. The combined library
       that ``signoff`` loads gives -2.47e-3/K at the typical 2000 Ω/sq and
       -2.32e-3/K and -2.62e-3/K at the low and high corners.
     - Not a fault
     - None.
     - ``cesprim check tempco`` evaluates tc1 at each resistor corner's
       section of the combined library.
   * - Extracted load length
     - Magic was expected to add about 0.16 um to each extracted body, so
       that two units would read about 0.9 % longer than the schematic.
     - Minor
     - The schematic's and the extracted load resistance are compared at
       one point.
     - The load testbench at tt and 27 °C read 54.4957 kOhm on the written
       subcircuit and 54.5220 kOhm extracted, 0.048 % more. Magic
       extracts each body at its drawn 38 um, and the difference is the
       wiring (Primitives, Resistor array).
   * - Check of the two sizing fixes
     - A review run with the 2.85 um loads and the four-finger pair read
       the same gain and THD within 0.06 dB and 0.03 %, and the offset's
       mean plus 3 sigma 16.7 mV at tt and 22.3 mV at the cold end.
     - Run
     - The fixes stand.
     - The re-signed schematic (Sizing, Sign-off of the refined sizing):
       every binding row met at the 30 points, least gain 16.21 dB and
       greatest THD 1.463 %, the temperature check's least gain 13.03 dB
       (fs, 125 °C, 3.0 V, low resistor) and greatest THD 1.356 %,
       start-up at most 0.401 us, and the offset -13.27 mV to +12.82 mV
       at tt against -19.3 mV to +21.4 mV before.
   * - CI time
     - Scaling the measured stages gives about 47 minutes on two cores
       with the extracted netlist, three transient faults and the cold
       offset run, against the 50-minute cap.
     - Minor
     - Each issue records the stage times.
     - ``.ci/run`` on a fresh clone of commit 0ffabaa, confined to two
       cores with an empty HOME, passed in 846 s on 25 December 2026:
       pytest 261 s, the primitives' sign-off 73 s, the mixer's on the
       schematic 394 s and the temperature check 100 s.
   * - Area
     - The cells sum to about 1970 um², about 3300 um² placed, and the
       larger loads add about 650 um².
     - Minor
     - The decoupling array stands over the tail mirror on metal 3 and
       metal 4.
     - The drawn cells of the mixer, MPDN and the inverter's NMOS counted
       apart, measure 2105 um² with their rings (Primitives, Mixer cells,
       ``signoff run signoff/primitives.toml`` of 25 December 2026 at
       19:44 UTC), 1558 um² without the decoupling array that stands over
       the mirror. The block's area is the stretch row
       ``cesprim:stretch:area``, measured once the layout is drawn.
   * - Reference and noise points
     - The guide gave no reference tolerance though 3.2 uA fails hot gain
       with the low resistor, and its noise range implied 30 points.
     - Minor
     - Both stated.
     - Gilbert-cell mixer, Pins and Results on the schematic.
