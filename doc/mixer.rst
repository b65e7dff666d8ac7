Gilbert-cell mixer
==================

The mixer is a double-balanced MOS Gilbert cell built from the kit's
thick-oxide devices at 3.3 V. The RF pair (M1, M2) turns the RF voltage into
a differential current, and the switching quad (M3 to M6) commutates that
current at the LO frequency into the two ``res_xhigh_po`` loads (R1, R2). The
tail current comes from a 1:10 NMOS mirror (MREF to MTAIL) fed by the 4 uA
reference at ``ibias``, and four MIM capacitors (CDEC) hold the mirror's gate
line against the ripple at twice the RF frequency.

The power-down input ``pd`` gates the bias. With ``pd`` high, the series
switch MSER opens the reference path, MPDN pulls the gate line to ``vss``, and
MTAIL turns off. An inverter of one ``pfet_g5v0d10v5`` (MPI) and one
``nfet_g5v0d10v5`` (MNI) drives MSER from ``pd``. Every device of the block is
a kit device, so the block holds no ideal element.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 3.3 V (3.0 V to 3.6 V)
   * - ``vss``
     - supply
     - Ground and substrate
   * - ``pd``
     - input
     - Power-down, active high, 0 V or ``vdd``
   * - ``ibias``
     - input
     - Reference current sunk by the block. Every row is judged, and met
       on the schematic, with exactly 4 uA. A reference 20 % low fails the
       gain row at 125 °C with the kit's low resistor corner (Loads and
       temperature). No tolerance is characterised yet
       (``cesprim:study:crossings`` in ``signoff/pending``).
   * - ``rfp``, ``rfn``
     - input
     - RF, differential, on a 1.35 V common mode
   * - ``lop``, ``lon``
     - input
     - LO, differential square wave between 0.93 V and 1.73 V
   * - ``ifp``, ``ifn``
     - output
     - IF, differential, drives 0.5 pF on each side

Sizes
-----

The RF pair, the switches, the loads, the LO levels and the RF common mode
are the refined sizing of ``cesprim size mixer --refine`` (Sizing, Refining by
simulation), which writes them to ``data/sizing/mixer.toml``. The mirror, the
decoupling and the enable path are fixed in ``cesprim/sizing/mixer.py`` and
``cesprim/schematic.py``. The operating point is the supply testbench's
enabled ``op`` at tt, 27 °C, 3.3 V on the schematic of the sizing refined on
25 December 2026 from 19:41 to 19:43 UTC, run in ngspice-45 with the kit's
models the same day at 19:49 UTC, with each device's ``[id]`` printed.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
     - Operating point (tt, 27 °C, 3.3 V)
   * - M1, M2
     - ``nfet_g5v0d10v5``
     - 4 fingers of W 7.5 um, L 1 um each
     - 19.31 uA each
   * - M3 to M6
     - ``nfet_g5v0d10v5``
     - 2 fingers of W 8 um, L 0.5 um each
     - Switched by the LO, 9.65 uA a finger when on
   * - MTAIL
     - ``nfet_g5v0d10v5``
     - 10 units of W 4 um, L 2 um
     - 38.61 uA
   * - MREF
     - ``nfet_g5v0d10v5``
     - 1 unit of W 4 um, L 2 um
     - 4 uA
   * - R1, R2
     - ``res_xhigh_po_2p85``
     - w 2.85 um, L 73 um (52.35 kOhm at 25 °C)
     - 1.008 V drop at 19.31 uA
   * - CDEC
     - ``cap_mim_m3_1``
     - 4 units of 11 um by 11 um, about 1 pF
     - Gate line to ``vss``
   * - MSER
     - ``nfet_g5v0d10v5``
     - W 2 um, L 0.5 um
     - Passes the reference
   * - MPDN
     - ``nfet_g5v0d10v5``
     - W 1 um, L 0.5 um
     - Off
   * - MPI, MNI
     - ``pfet_g5v0d10v5``, ``nfet_g5v0d10v5``
     - W 2 um and 1 um, L 0.5 um
     - Inverter, no static current

Each RF finger, switch finger, tail unit and decoupling unit is its own
instance, as the primitives draw them, so the schematic carries no multiplier
of its own. The RF pair and each switch are an even number of fingers of at
most 8 um, because a common-centroid cell cannot place an odd count a side
(Sizing, Fingers). Each load is one resistor of the full length in the
schematic. The layout draws it as two units of half the length, 36.5 um,
in series, which LVS merges into one. The 52.35 kOhm is
``tools/hand_resistor``'s figure for those two units (25 December 2026 at
19:49 UTC).
MSER is 2 um wide so that a quarter of it is still a legal device (Design
review, R2).

Budgets
-------

The limits are the specification's. The sizing, the project's checks and the
other documents hold the block to the tighter budgets below, so that the
layout and extraction have room inside each limit. This section is the only
place where they are given.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Figure
     - Limit
     - Budget
   * - Active supply current, reference included
     - at most 60 uA
     - 40 uA of tail and 4 uA of reference, 44 uA in all. The sizing
       holds the supply current to at most 50 uA at every point it
       simulates. The tail follows ``ibias``, so a reference 10 % high
       costs 4.4 uA.
   * - Conversion gain
     - at least 12 dB
     - At least 13 dB at 125 °C and 3.0 V with the loads' temperature
       coefficient applied and the resistor at its low corner, so that
       extraction may take up to 1 dB. The gain is (2/π)·(gm/ID)·V(load),
       so it follows the drop across a load. At 125 °C the coefficient
       takes 2.2 dB (0.78 times the 25 °C load) and the low resistor corner
       1.4 dB more (44.46 kOhm against 52.30 kOhm in the load model of the
       refinement of 19:41 UTC), on top of the fall of gm/ID with
       temperature.
   * - THD at 100 mV peak
     - at most 3 %
     - At most 1.5 % at -40 °C and 3.0 V with the high resistor corner.
       The RF pair's third harmonic, A²/(32·Vov²), is under 1 % at an
       overdrive near 0.2 V, and the square-wave LO passes a third of it
       to the IF.
   * - IF offset, mean ±3 s over 30 samples
     - within ±40 mV
     - A true 3 sigma of 30 mV, because the row reads 30 fixed samples and
       a block with a true 3 sigma of 38.6 mV would read over 40 mV about
       half the time (Design review, R8). The loads set the offset, so the
       w·l of each load must be at least 34 um² at a 0.88 V drop, scaled by
       the square of the drop. The drop is the largest across a load at
       -40 °C and 3.0 V with the high resistor corner and the loads'
       coefficient applied, where the offset is largest: about 1.37 times
       the drop at tt, 27 °C in the refinement of 19:41 UTC, so about 83 um²
       per load (Sizing, Offset floor at the cold end). The RF pair's
       threshold mismatch is chopped to the LO frequency, and the quad's
       moves only the LO crossing.
   * - Off current
     - at most 100 nA
     - Leakage of the thick-oxide devices alone, with the reference path
       open and MTAIL's gate at ``vss``.
   * - Start-up time
     - at most 2 us
     - The reference charging the gate line, (CDEC + mirror gates)·VGS /
       I(ref), plus the IF's R·C of 52.35 kOhm by 0.5 pF, 26 ns. At tt this
       is (1 pF + 11 × 8 um² × 2.98 fF/um²) × 0.98 V / 4 uA, about
       0.31 us.
   * - Area (stretch)
     - at most 4000 um²
     - RF pair 400 um², quad 400 um², mirror 600 um², loads 500 um², CDEC
       500 um², enable path 200 um², rings and wiring the remaining
       1400 um².
   * - Input noise at 1 MHz (stretch)
     - at most 30 nV/√Hz
     - No budget of its own. See Noise against the hand estimate.

The gain and THD budgets are judged with the loads' temperature coefficient
applied, because ngspice leaves it out (see Loads and temperature). The
resistor corner is taken apart from the process corner, so every 125 °C
point runs with the kit's low resistor corner and every -40 °C point with
its high one. These give the least gain and the least cold headroom.

The cold end also sets the headroom rule. At -40 °C and 3.0 V with the high
resistor corner the loads' bodies are 1.18 times their 25 °C value, and the
IF trough comes down towards the switch sources. At that point the sizing
requires two margins, each against a saturation voltage taken as the larger
of the model's vdsat and 2·ID/gm:

* The conducting switch's VDS at the IF trough must be at least its
  saturation voltage.
* The RF pair's VDS must be at least its saturation voltage plus 0.1 V, away
  from the LO edges.

The LO levels and the RF common mode are therefore outputs of the sizing and
not fixed inputs. Lowering the LO moves the switch sources down and gives the
IF room, as long as the RF pair keeps its margin.

The start-up figures come from ``tools/hand_decap`` (CDEC), the mirror's
W·L·Cox with Cox from ``tools/hand_cgate``, and the reference's VGS of
0.981 V in ``tools/hand_mirror``'s operating point (25 December 2026).
``signoff`` reads 0.340 us to 0.4015 us on the schematic (Results on the
schematic).

Schematic and testbenches
-------------------------

The schematic is typed, not drawn. ``cesprim schematic`` reads
``data/sizing/mixer.toml`` and writes ``xschem/gilbert_mixer.sch``, its symbol
``xschem/gilbert_mixer.sym`` and the testbenches ``xschem/tb_*.sch``, each
headed by a note that it is generated. Every device is an instance of the
kit's own xschem symbol with a labelled wire on each pin. The sizes are
therefore held in one place, and after a sizing change you only rerun the
refinement and ``cesprim schematic``. ``make test`` fails when a committed
schematic differs from what the sizing gives.

``cesprim netlist`` (or ``make netlist``) netlists the block with xschem in
batch mode into ``build/xschem/gilbert_mixer.spice`` and each testbench into
its deck under ``benches/``. The committed decks begin with a title line that
names their schematic, and ``make test`` fails when a deck differs from a
fresh netlist or when xschem writes no netlist or reports a missing symbol.
To open a sheet as you would any kit design, run xschem from the
``xschem`` folder with the kit's rc file::

   cd xschem
   xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc tb_conversion.sch

The testbenches carry no models and no supply value, because ``signoff``
supplies the models, the corner, the temperature and ``{vdd}``. Run a bench
by itself with ``signoff sim signoff/gilbert_mixer.toml conversion --corner tt``.

Every testbench drives the block the same way.

.. list-table::
   :header-rows: 1

   * - Input
     - Drive
   * - ``vdd``
     - ``{vdd}``, from 3.0 V to 3.6 V
   * - ``ibias``
     - An exact 4 uA source from ``vdd``, with a bench diode from ``ibias``
       back to ``vdd`` that returns the reference when MSER is open
   * - ``rfp``, ``rfn``
     - 100 MHz sine, 100 mV peak differential on the 1.35 V common mode
   * - ``lop``, ``lon``
     - 99 MHz differential square wave between 0.93 V and 1.73 V, 0.2 ns
       edges
   * - ``ifp``, ``ifn``
     - 0.5 pF each to ground

The conversion testbench runs a transient from the operating point and takes
the differential IF over exactly one IF period after 0.3 us, on a 0.05 ns grid.
It computes the Fourier coefficients of harmonics 1 to 9 of the 1 MHz IF in
the control block. ``gain_db`` is the first harmonic's amplitude over the
100 mV RF amplitude, and ``thd_pct`` is the root sum of squares of harmonics
2 to 9 over the first. The 99 MHz and 100 MHz tones are harmonics of 1 MHz,
so they fall on their own bins. The same lines, run on a stand-in whose IF is
a known tone with set harmonics and LO feedthrough, read the known gain and
THD to better than 0.001 dB and 0.001 % (``tests/test_mixer_benches.py``,
with the stand-in in ``tests/cases/``).

The supply testbench runs an operating point with ``pd`` low and prints the
supply current with the reference included (``idd_ua``) and the current that
the block sinks at ``ibias`` (``iref_ua``), read through a 0 V source. It
then sets ``pd`` to ``vdd`` and prints the supply current again in nA
(``ioff_na``). The reference then circulates through the bench diode and nets
to zero, so the figure is the block's own leakage. The same lines read a
stand-in of known currents within 0.1 %.

The start-up testbench holds two blocks whose RF drives are 90° apart, so
their differential IF outputs are the in-phase and quadrature parts of one
IF, and their magnitude is the IF envelope with no need for peaks. ``pd``
starts at ``vdd`` and falls at 0.5 us, a fixed IF phase, with a 1 ns edge, and
the transient runs to 3 us with a 0.1 ns maximum step. The control block
writes both IF differences and ``pd`` to a file, and the post script
``benches/settle.py`` reads it. The script averages the envelope over one LO
period on a 1 ns grid, takes the final value as its mean over the last
0.5 us, and prints ``settle_us``, the time from the 50 % point of ``pd``
falling to the envelope's last exit from ±1 dB of that value. It refuses a
record whose envelope still moves by more than 0.1 dB between the last two
0.5 us windows, because such an envelope would stay inside the band around
its own mean. Its tests read synthetic envelopes of known settling within
2 % (``tests/test_settle.py``).

The offset testbench holds the RF inputs at the common mode and averages
the differential IF over exactly 50 LO periods after 0.5 us. ngspice's
``meas`` quietly shortens its window when the run ends early, so the control
block prints ``vos_mv`` only when the run reached the window's end. On a
stand-in with a known offset under LO-rate ripple it reads the offset within
0.01 mV. The sign-off runs it over 30 fixed-seed mismatch samples at tt.

The noise testbench holds the LO static, ``lop`` at 1.73 V and ``lon`` at
0.93 V, and drives ``rfp`` and ``rfn`` from one source split by two
controlled sources. ``vn_nv`` is the input-referred density at 1 MHz. The
deck prints the LO levels that it used, and prints no figure when the
density is not positive, so a negative or nan density fails the run. At
these levels the noise of every device is positive at all five corners
(``tests/test_mixer_benches.py`` reads each device's share). MSER is the
only fully-on NMOS, and its density at the output lies 16.0 to 17.1 orders
of magnitude below the total over the five corners at 27 °C and 3.3 V (the
testbench with every contribution printed, ``tools/hand_noise CORNER 27 3.3``
in ngspice-45 on 25 December 2026 at 19:49 to 19:50 UTC on the schematic of
the sizing refined at 19:41 UTC).

Results on the schematic
------------------------

``signoff run signoff/gilbert_mixer.toml`` simulates the schematic netlist at
the five process corners, at -40 °C, 27 °C and 125 °C and at 3.0 V and 3.6 V.
The project adds two rows of its own to the configuration, never to the
locked specification: ``active_current_floor`` (at least 30 uA, so that an
opened tail fails, Design review, R3) and
``reference_current`` (4 uA within 1 %, R1). The worst point of each row,
from the run of 25 December 2026 from 19:44 to 19:46 UTC on the sizing
refined from 19:41 to 19:43 UTC:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
     - Range over the points run
   * - ``conversion_gain``
     - at least 12 dB
     - 16.32 dB
     - fs, 125 °C, 3.0 V
     - 16.32 dB to 20.10 dB
   * - ``if_thd``
     - at most 3 %
     - 1.75 %
     - ff, -40 °C, 3.6 V
     - 0.70 % to 1.75 %
   * - ``active_current``
     - at most 60 uA
     - 43.31 uA
     - sf, 125 °C, 3.6 V
     - 41.58 uA to 43.31 uA
   * - ``off_current``
     - at most 100 nA
     - 5.64 nA
     - sf, 125 °C, 3.6 V
     - 0.060 nA to 5.64 nA
   * - ``active_current_floor``
     - at least 30 uA
     - 41.58 uA
     - fs, -40 °C, 3.0 V
     - 41.58 uA to 43.31 uA
   * - ``reference_current``
     - 3.96 uA to 4.04 uA
     - 4.0009 uA
     - sf, 125 °C, 3.6 V
     - 4.0000 uA to 4.0009 uA
   * - ``startup_time``
     - at most 2 us
     - 0.4015 us
     - fs, -40 °C, 3.0 V
     - 0.340 us to 0.4015 us
   * - ``if_offset``
     - -40 mV to 40 mV
     - -13.0 mV
     - tt, mean minus 3 s of 30 samples
     - -13.0 mV to 12.5 mV
   * - ``input_noise`` (stretch)
     - at most 30 nV/√Hz
     - 16.41 nV/√Hz
     - ff, 27 °C, 3.3 V
     - 16.37 nV/√Hz to 16.41 nV/√Hz at the five process corners at
       27 °C and 3.3 V, not at the 30 points

Every row is met on the schematic at the points where it is run, and the spec
check of that run, all five testbenches, took 104 s. The binding rows run at
the 30 points, the offset over its samples at tt. The specification gives the
noise row no temperature or supply sweep, so ``signoff`` runs it at the five
process corners at 27 °C and 3.3 V only. At 125 °C the noise testbench reads
about a fifth higher than the table's worst, still well inside the target
(``tools/hand_noise CORNER 125 VDD`` at the five corners at 3.0 V and 3.6 V,
26 December 2026 at 02:55 UTC). The previous sizing (four fingers of 6.25 um a
side, loads of 76 um, the RF common mode at 1.4 V) read a least gain of
16.21 dB, at most 1.46 % THD, -13.3 mV to 12.8 mV of offset and 17.43 nV/√Hz
to 17.51 nV/√Hz of noise in the run of 18:09 UTC, and the same figures again
when the same command ran on it from 19:37 to 19:41 UTC. The sizing before
that (five fingers of 5 um a side, one instance a switch, loads of w 1.41 um
by 37 um, the LO at 0.94 V and 1.74 V) read 16.24 dB, 1.42 % THD and -19.3 mV
to 21.4 mV of offset in the run of 09:42 UTC the same day. The rows stay in
``signoff/pending`` until the layout is drawn, because ``signoff`` judges the
extracted netlist.

Note that the noise figure reads low by about 1.4 %, because ngspice gives
the loads' bodies no noise (see Noise against the hand estimate).

Note that ``signoff``'s gain at 125 °C is higher than the block will give.
The kit's ``res_xhigh_po`` body ignores its temperature coefficients in
ngspice, so every hot point keeps the loads at their 25 °C value, and the
process corners hold the resistor at its typical value. The temperature
check below covers that gap.

Loads and temperature
---------------------

``cesprim check tempco NETLIST`` copies the netlist and scales the body
length of every ``res_xhigh_po`` load by the coefficient at the point's
temperature, with tc1 and tc2 read from the kit's model card. It then runs
the committed conversion testbench at the five process corners at 3.0 V and
3.6 V, with every -40 °C point at the kit's high resistor corner and every
125 °C point at its low one, because those give the least cold headroom and
the least gain. It prints the gain, the THD and the sizing's headroom figures
at each point, and fails when a point falls outside the specification's gain
or THD limit or when a run cannot be read. It also fails before any run when
the card's coefficients would make the body rise with temperature, or when a
scaled length moves the wrong way. ``make test`` runs it on the schematic
netlist.

On the schematic (``cesprim check tempco build/xschem/gilbert_mixer.spice``,
25 December 2026 at 19:48 UTC, 20 runs in 94 s with two at once) every
point passes:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Point
   * - Gain, 125 °C, low resistor
     - at least 12 dB
     - 13.12 dB
     - fs, 3.0 V
   * - Gain, -40 °C, high resistor
     - at least 12 dB
     - 22.15 dB
     - fs, 3.0 V
   * - THD, -40 °C, high resistor
     - at most 3 %
     - 1.63 %
     - ff, 3.6 V
   * - Conducting switch's VDS over its saturation voltage, -40 °C
     - printed
     - +0.107 V
     - sf, 3.0 V
   * - RF pair's VDS over its saturation voltage plus 0.1 V, -40 °C
     - printed
     - +0.064 V
     - fs, 3.0 V

At 125 °C the RF pair's margin is least at fs, 3.0 V, where it reads
+0.036 V and the sizing sets no target. The gain at fs, 125 °C, 3.0 V with
the low resistor agrees with the refinement's own transient of the same
point, 13.25 dB (Sizing, Refining by simulation), to 0.13 dB. The schematic
adds the enable path, the decoupling and the kit's drain and source areas,
which the refinement's netlist leaves out. The same schematic point reads
16.32 dB in ``signoff``, so the coefficient and the resistor corner together
take 3.2 dB.

Note that the THD at -40 °C and 3.0 V reads 1.526 % to 1.584 % over the five
corners, above the budget of 1.5 % (Budgets) though well inside the 3 %
limit. The refinement's own transient of the same five points read at most
1.424 %. The previous sizing read at most 1.36 % here, at ff, 3.6 V, in the
check's run of 18:15 UTC.

Like every testbench, the check feeds exactly 4 uA into ``ibias``. Run on a
copy of the tree whose conversion testbench feeds 3.2 uA, 20 % low
(26 December 2026 at 02:52 UTC, 20 runs in 174 s with two at once), it
fails the gain limit at all ten 125 °C points, least 11.64 dB at fs,
3.0 V, and passes at every -40 °C point.

The check's tests include the resistor-corner case of the design review
(Design review, Case 1 of the second reading): with both loads drawn at 30 um of w 1.41 um, tt, 125 °C, 3.0 V reads 12.66 dB with the typical
resistor, which would pass, and 11.46 dB with the low one, which the check
fails. Run through the check's own 20 points, the same loads fail at all ten
125 °C points, least 11.29 dB at fs, 3.0 V, and pass at every -40 °C point
(``pytest tests/test_tempco_check.py``, 25 December 2026, 20 runs in 167 s
with two at once). A test also reads the point list itself and fails unless
every 125 °C point takes the low resistor and every -40 °C point the high one.

The check stands in for ``signoff`` on this point and stays in
``signoff/pending`` as a ``tool:`` row until it also runs on the extracted
netlist.

Offset against the hand estimate
--------------------------------

The IF offset comes from the loads. ``cesprim review offset-hand`` takes
the drop across a load from the supply testbench's operating point at tt,
27 °C, 3.3 V, reads the kit's body mismatch coefficient
(``sw_mm_sky130_fd_pr__res_xhigh_po``, 4.64 % um) and the load's w and l,
and computes 3 × drop × √2 × coefficient / √(w·l). The kit draws each load's
body on its own, so √2 turns one load's sigma into that of the difference.
The command fails when this estimate and ``signoff``'s 3 sigma lie more than
a factor of 2 apart, or when an input is missing. ``signoff``'s 3 sigma is
half the spread between the row's two values, the mean minus and plus
3 sigma.

.. list-table:: ``cesprim review offset-hand``, 25 December 2026 at 19:48 UTC, against the 30 samples of the run of 19:44 UTC
   :header-rows: 1

   * - Figure
     - Value
   * - Drop across a load
     - 1.008 V
   * - One load's sigma, w 2.85 um by 73 um
     - 0.322 %
   * - Hand 3 sigma
     - 13.76 mV
   * - ``signoff``'s 3 sigma, 30 samples
     - 12.76 mV
   * - Hand over ``signoff``
     - 1.08

The heads change little, because the body is 99.83 % of the load and the
heads' own mismatch changes the estimate to 13.74 mV. The former loads of
w 1.41 um by 37 um gave a hand 3 sigma of 28.87 mV at a 1.059 V drop, and
their 30 fixed samples read 20.39 mV, while a run of 300 samples of the same
testbench (``signoff sim signoff/gilbert_mixer.toml offset --corner tt
--samples 300``, 25 December 2026) read a 3 sigma of 29.2 mV, within 2 % of
that hand figure. The loads of twice the width and twice the length halve
one load's sigma, and the 30 samples now read within 8 % of the hand figure.

Offset at the cold end
~~~~~~~~~~~~~~~~~~~~~~

The ``if_offset`` row runs at tt, 27 °C, 3.3 V with the typical resistor.
The drop across the loads, and with it the offset, is largest at -40 °C with
the high resistor corner, about 1.37 times the drop at 27 °C, so the sizing
sets the loads' offset floor there (Sizing, Offset floor at the cold end).
``cesprim review offset-cold`` records the offset at that point: it
runs the offset testbench at tt, -40 °C, 3.0 V on the kit's process corner
with mismatch (``tt_mm``), with the high resistor corner's parameters and the
loads' length scaled by the body's coefficient as in the temperature check,
over fixed seeds 1 to 100 in the way ``signoff`` draws its samples, at most
three runs at once. The command's own sample deck, run from Python on the
same schematic at tt, 27 °C, 3.3 V with the typical resistor and the loads
as drawn, reads ``signoff``'s own first two samples to the last printed
digit (5.488783 mV and -4.08776 mV for seeds 1 and 2, 25 December 2026 at
19:52 UTC). The command prints the mean, the sigma and the mean minus and
plus 3 sigma, and fails only when a sample gives no figure. The figure is
recorded, and it gates nothing.

.. list-table:: ``cesprim review offset-cold``, 25 December 2026 at 19:48 UTC, 100 samples in 227 s
   :header-rows: 1

   * - Figure
     - Value
   * - Loads as run, the coefficient at -40 °C applied
     - 86.25 um each
   * - Mean
     - -0.13 mV
   * - Sigma
     - 6.20 mV
   * - Mean minus and plus 3 sigma
     - -18.74 mV to +18.49 mV
   * - Least and greatest sample
     - -13.780 mV to +13.005 mV

The cold end's 3 sigma of 18.61 mV is 1.46 times the 12.76 mV of the 30
samples at 27 °C, where the drop alone gives 1.37 and a 30-sample sigma
carries a standard error of about 13 %. It stays under the budget's true
3 sigma of 30 mV (see Budgets). Lengthening the loads to 86.25 um to stand in
for their coefficient also shrinks the kit's mismatch term, which goes as
1/sqrt(w·l), by a factor of 0.92, so the run reads up to about 8 % low, and
about 20.2 mV with that corrected. The temperature check's own offset run,
which comes with the mixer's faults, holds the mismatch of the drawn size.

Noise against the hand estimate
-------------------------------

With the LO held static, one switch of each pair conducts, and the noise
testbench sees an RF pair whose drain currents reach the loads through a
cascode. Almost all of the noise at 1 MHz is the RF pair's own, in two
nearly equal parts, its flicker noise and its channel noise. The tail and
the bias path move both sides together and cancel in the differential IF.

.. list-table:: Contributions at 1 MHz, tt, 27 °C, 3.3 V, from ``tools/hand_noise tt 27 3.3`` on 25 December 2026 at 19:49 UTC, on the schematic of the sizing refined from 19:41 to 19:43 UTC
   :header-rows: 1

   * - Source
     - Input-referred (nV/√Hz)
     - Share of the noise power
   * - RF pair, flicker, eight fingers
     - 11.44
     - 48.69 %
   * - RF pair, channel
     - 11.73
     - 51.25 %
   * - Switches, eight fingers
     - 0.315
     - 0.037 %
   * - RF pair, drain, source and body resistances
     - 0.153
     - 0.009 %
   * - Loads' heads
     - 0.114
     - 0.005 %
   * - Tail
     - 5e-12
     - under 1e-20 %
   * - Others (reference path, enable path, bench diode)
     - 2e-11
     - under 1e-20 %
   * - Total, ``vn_nv``
     - 16.39
     - 100 %

``signoff`` reads the same 16.388 nV/√Hz at tt, and 16.369 nV/√Hz to
16.408 nV/√Hz over the five corners (the run of 19:44 to 19:46 UTC). The
previous sizing (four fingers of 6.25 um a side, loads of 76 um, the RF
common mode at 1.4 V) read 17.428 nV/√Hz to 17.509 nV/√Hz in the run of
18:09 UTC, and the sizing before it (five fingers of 5 um a side, one
instance a switch, loads of w 1.41 um by 37 um) 17.546 nV/√Hz to
17.641 nV/√Hz.

``tools/hand_noise CORNER TEMP VDD`` runs the committed noise testbench at
one point with the operating point of every RF finger and switch finger
printed after its ``op`` and every contribution printed after its ``noise``.
It reads the card that each device size bins to from the kit's
``models_fet.spice`` and checks that ngspice binds the same card. It then
sums four hand terms of the input-referred density, each referred through gm
of one RF side. The loads' noise and the signal current meet the same
impedance at the IF, so the 0.5 pF loads drop out. The command fails when
the card lies outside the hand forms (a flicker model other than ``fnoimod``
1 with NOIA alone, or a thermal model other than ``tnoimod`` 1), when a
figure is missing, or when the hand total and ``vn_nv`` lie more than a
factor of 1.3 apart.

.. list-table:: Hand terms at 1 MHz, tt, 27 °C, 3.3 V, the same run
   :header-rows: 1
   :widths: 16 44 12 12 10

   * - Term
     - Hand form
     - Hand (nV/√Hz)
     - Testbench (nV/√Hz)
     - Hand over testbench
   * - RF pair, flicker
     - q²·kT·NOIA / (10¹⁰·Cox²·Weff·Leff·f^EF) at the gate of each
       finger, times gm² of the finger, summed over the eight fingers
     - 10.63
     - 11.44
     - 0.93
   * - RF pair, channel
     - 4kT·γ·gm of each finger, summed, γ from the card's thermal model
     - 11.70
     - 11.73
     - 1.00
   * - Switches
     - Each conducting finger's channel and flicker noise, attenuated by
       the RF side's gds over the conducting fingers' gm + gmbs + gds
     - 0.24
     - 0.32
     - 0.75
   * - Loads
     - 4kT/R of each load, R = 52.21 kOhm from the drop over the current,
       body included
     - 2.73
     - 0.11, heads only
     - not compared
   * - Total
     - Sum of the terms in power
     - 16.04
     - 16.39
     - 0.979

Each sum is divided by gm² of one RF side, 291.50 uS. Every finger's drain
current reaches the differential IF whole, because the balanced pair sends
half of it through each side.

The flicker term comes from the card's own flicker model. The card that
W 7.5 um, L 1 um bins to, ``nhv_model.18``, has ``fnoimod`` 1 with NOIA 2.6e41
and NOIB and NOIC zero, EF 0.89, toxe 11.6 nm and epsrox 3.9, so Cox is
2.977 fF/um². With NOIA alone the model reduces in weak inversion to the
gate density above, the number-fluctuation form. The fingers run with
Weff 7.457 um and Leff 0.847 um at 4.826 uA and a gm/ID of 15.1 1/V, in
moderate inversion, where the model's strong-inversion and length-modulation
parts take over. The hand term reads 7 % low there. Note that KF is 0 in the
card, but KF and AF apply only to ``fnoimod`` 0, so they do not mean that the
device has no flicker noise.

The channel term takes its excess factor from the card's thermal model,
``tnoimod`` 1, at the operating point: γ =
((β·(gm + gmbs) + gds)² − θ²·(gm + gmbs + gds)²)·Vdseff / (ID·gm), with
β = rnoia = 0.794 and θ = rnoib = 0.38. A finger's gm of 72.88 uS, gmbs of
23.66 uS, gds of 0.859 uS and Vdseff of 0.0913 V give γ = 1.204. The model's
small rise of β and θ with (Vgsteff/EsatL)² is left out.

The hand total reads 0.979 times the testbench's 16.39 nV/√Hz, so the two
agree within 3 %. Without the flicker term, and with the long-channel γ of
2/3 in place of 1.204, the channel term would fall to 8.71 nV/√Hz and the
hand sum with the loads to 9.1 nV/√Hz, a little over half the testbench's
figure in density. The factor of 1.3 catches such an error. At other points
the same command reads 0.983 at ss, 27 °C, 3.3 V, 0.997 at ff, 125 °C, 3.6 V
and 0.953 at sf, -40 °C, 3.0 V (25 December 2026 at 19:49 UTC), and 0.975,
0.975 and 0.984 at ff, sf and fs, 27 °C, 3.3 V (19:50 UTC).

Note that the testbench reads low by about 1.4 %. The kit writes the
``res_xhigh_po`` body as a voltage-dependent resistor, and ngspice gives such
a resistor no thermal noise, so only the two heads of each load are noisy.
They give 0.114 nV/√Hz at the input, where the whole loads give 2.73 nV/√Hz
in the hand estimate. With both loads replaced by plain 52.35 kOhm resistors,
the tt point reads 16.62 nV/√Hz against 16.39 nV/√Hz (the noise testbench so
changed, ngspice-45 on 25 December 2026 at 19:50 UTC). This agrees with
16.61 nV/√Hz, the testbench's figure with the bodies' 2.73 nV/√Hz added in
power. The row is a stretch row, and both figures are well inside it.

Predicted against simulated gain
--------------------------------

``cesprim size mixer --against build/signoff/gilbert_mixer/spec/values.csv``
predicts the conversion gain of the committed sizing, (2/π)·gm·R from the
gm/ID tables, at the 30 points that ``signoff`` simulates, and sets it beside
the simulated gain. The prediction keeps the resistor typical and leaves the
load's temperature coefficient out, because ``signoff``'s runs do the same.
The command fails when a point lies outside a factor of 2 in linear gain or
when a point is missing, repeated or unreadable, and ``make test`` runs it
right after the mixer's sign-off. On the schematic (the run of 25 December
2026 from 19:44 to 19:46 UTC, compared at 19:47 UTC) the prediction reads
high at every point, by a ratio of 1.072 to 1.239 with the widest gap at fs,
-40 °C, 3.0 V, so all 30 points agree within the factor of 2. Most of the
gap is the RF pair's compression under the testbenches' 0.1 V drive, which
the small-signal prediction leaves out, and the body effect, which the
tables also leave out, makes the prediction read low rather than high
(Sizing, Where the remaining gap comes from).
