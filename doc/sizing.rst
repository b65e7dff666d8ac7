Sizing
======

Operating-point tables
----------------------

The folder ``data/gmid`` holds the operating point of the two thick-oxide
devices, swept in ngspice on the kit's own models, so that you can size a
transistor from its gm/ID without running a simulator. Each file holds one
device at one process corner and one temperature, for example
``nfet5_tt_27.csv`` or ``pfet5_ss_-40.csv``. Thirty files cover both devices,
the corners tt, ss, ff, sf and fs, and -40, 27 and 125 C, in 956 kB.

Each table sweeps a transistor 10 um wide in one finger, with its body tied to
its source, over this grid.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Length ``l_um``
     - 0.5, 1, 2 and 4 um
   * - Drain-source voltage ``vds_v``
     - 0.3, 1.0 and 2.0 V
   * - Gate-source voltage ``vgs_v``
     - 0 to 3.3 V in 0.05 V steps

Each row gives four figures, read from the device's own operating-point
values (``@m...[id]``, ``[gm]``, ``[gds]`` and ``[vth]``), with 4 significant
digits.

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
     - Unit
   * - ``id_w_a_per_um``
     - Drain current per um of width
     - A/um
   * - ``gm_id_per_v``
     - gm/ID
     - 1/V
   * - ``gds_id_per_v``
     - gds/ID
     - 1/V
   * - ``vth_v``
     - The model's threshold voltage at that bias
     - V

The PMOS is swept with its source at the top, and every voltage, current and
threshold is a magnitude, so you read both tables the same way: a PMOS with
its gate 1.5 V below its source is looked up at ``vgs=1.5``.

Looking up a point
~~~~~~~~~~~~~~~~~~

``cesprim.sizing.gmid`` reads the tables::

    from cesprim.sizing.gmid import lookup, vgs_at

    lookup("nfet_g5v0d10v5", "tt", 27, l=1, vds=1.5, vgs=0.9, quantity="gm_id")
    vgs_at("nfet_g5v0d10v5", "tt", 27, l=1, vds=1.5, quantity="gm_id", value=10)

``lookup`` returns ``id_w``, ``gm_id``, ``gds_id`` or ``vth`` at a tabulated
length, interpolated linearly in VGS and in VDS. ``vgs_at`` returns the VGS
at which ``gm_id`` or ``id_w`` takes a value; it inverts ``lookup`` exactly
on the same interpolated curve. You get a ``ValueError`` that names the cause
for a length, corner, temperature, VDS or VGS outside the table, for a
missing file, and for a file whose first line is not the generated header or
whose rows are garbled, repeated or missing. Nothing is extrapolated.

``vgs_at`` searches only the curve's monotonic upper branch, which runs from
3.3 V down to where the curve stops rising (ID/W) or falling (gm/ID). In weak
inversion the NMOS gm/ID of the kit's model is not monotonic: at L 1 um,
VDS 1 V and tt, 27 C it stays near 17.6 1/V up to VGS 0.5 V, rises to
18.8 1/V at 0.75 V and then falls. At L 2 and 4 um it starts higher, at
27.3 and 33.9 1/V at VGS 0, and falls to 17.4 and 17.3 1/V by 0.35 and
0.55 V before the same rise. A gm/ID that the curve reaches only below its branch
raises, and the message gives the VGS where the branch starts. The PMOS
curves stay within 0.02 1/V of their largest gm/ID in weak inversion and
fall from there.

Regenerating the tables
~~~~~~~~~~~~~~~~~~~~~~~

Run the sweep from the project's root with ``PDK_ROOT`` set and ngspice on
the path::

    .venv/bin/cesprim sweep --jobs 2

It writes one deck for each device, corner and temperature into its own
folder under ``build/sweep/``, for example ``build/sweep/nfet5_tt_27/`` with
``deck.sp`` and ``deck.log``, runs each ngspice with one thread over at most
``--jobs`` processes, and rewrites ``data/gmid``. A run that fails, or whose
output is short, unreadable or holds a current, gm or gds that is not
positive, fails the command with the name of its deck. On 25 December 2026 at
08:26 UTC, ``cesprim sweep --jobs 2`` with ngspice-45 took 53 s and wrote
tables identical to the committed ones. ``tests/test_gmid.py`` runs one deck
again and compares it with its committed table.

Hand check
~~~~~~~~~~

Two hand figures check each table. In weak inversion, gm/ID tends to
1/(n·kT/q). You get n from the table's own sub-threshold slope S, the gate
voltage per decade of ID/W between VGS 0.1 and 0.4 V, as
n = S / (ln 10 · kT/q). kT/q cancels from 1/(n·kT/q), which is ln 10 / S, so
this row checks that the gm column agrees with the slope of the ID column;
n itself, 2.19 for the NMOS and 1.73 for the PMOS, tells you how slow the
thick-oxide devices are below threshold. In strong inversion gm/ID tends to
2/Vov, with Vov = VGS - VTH and VTH from the table. The table reads 7 to 9 %
lower at a Vov near 1 V, as mobility reduction and velocity saturation lower
gm; an error of a factor of 2 would read as half or twice the hand figure.

.. list-table:: tt, 27 C, tables of ``cesprim sweep --jobs 2`` on 25 December 2026 at 08:26 UTC
   :header-rows: 1

   * - Device
     - Point
     - Hand figure
     - Table's gm/ID
     - Difference
   * - ``nfet_g5v0d10v5``
     - L 1 um, VDS 1 V, VGS 0.25 V
     - S 130.6 mV/dec, n 2.193, 1/(n·kT/q) 17.63 1/V
     - 17.63 1/V
     - 0.0 %
   * - ``pfet_g5v0d10v5``
     - L 1 um, VDS 1 V, VGS 0.25 V
     - S 103.0 mV/dec, n 1.729, 1/(n·kT/q) 22.36 1/V
     - 22.36 1/V
     - 0.0 %
   * - ``nfet_g5v0d10v5``
     - L 4 um, VDS 2 V, VGS 2.0 V
     - VTH 0.8006 V, Vov 1.199 V, 2/Vov 1.668 1/V
     - 1.553 1/V
     - -6.9 %
   * - ``pfet_g5v0d10v5``
     - L 4 um, VDS 2 V, VGS 2.0 V
     - VTH 1.009 V, Vov 0.991 V, 2/Vov 2.018 1/V
     - 1.842 1/V
     - -8.7 %

kT/q is 25.87 mV at 27 C. You can repeat the figures from the tables with
this script, run from the project's root::

    import math
    from cesprim.sizing.gmid import lookup

    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    for device in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]:
        low, high = (lookup(device, "tt", 27, 1, 1.0, vgs, "id_w") for vgs in (0.1, 0.4))
        slope = 0.3 / math.log10(high / low)
        n = slope / (math.log(10) * thermal)
        print(device, 1e3 * slope, n, 1 / (n * thermal), lookup(device, "tt", 27, 1, 1.0, 0.25, "gm_id"))
        vth = lookup(device, "tt", 27, 4, 2.0, 2.0, "vth")
        print(device, vth, 2 / (2.0 - vth), lookup(device, "tt", 27, 4, 2.0, 2.0, "gm_id"))

The reference paper's gain
--------------------------

The mixer starts from the basic Gilbert cell of "Design and Implementation of
Analog Multiplier with Improved Linearity" (section 4 and Table 2). The paper
reports an output of 1.55 V and a conversion gain of 23.80 dB in section 5
(part A, item 1), but 24.17 dB in Table 3. ``cesprim.sizing.paper``
recomputes the gain from the paper's own numbers in two ways, and you can run
the recomputation against its hand values with
``.venv/bin/python -m pytest -s tests/test_paper.py``.

The first way is the paper's equation (21), 20·log10(Vout/Vin). The text
gives no input amplitude for this figure. The only input amplitude it names
is the 1.5 V of the distortion test (section 5, part A, item 5), which would
give 0.28 dB. Both gains of section 5 point to 100 mV instead: 1.55 V at
23.80 dB implies 100.1 mV, and the four-quadrant multiplier's 0.65 V at
16.25 dB (part B, item 1) implies 100.1 mV as well. Table 3's 24.17 dB would
need 95.9 mV, or an output of 1.62 V at 100 mV. The module takes 100 mV as
the differential amplitude of in3 and in4. Read as the amplitude of each
input, it would double the differential input and take 6.02 dB off the gain.

The second way is the model of a Gilbert cell whose switches M1 to M4 are
driven by a square LO, as the paper's in1 and in2 are. Its IF gain is
(2/π)·gm·R, with gm of one transistor of the input pair M5 and M6 and R one
load. The paper gives the loads, the bias current and the W/L ratios, and no
process parameters, so the module assumes the level-1 0.5 um NMOS of Razavi's
"Design of Analog CMOS Integrated Circuits", the paper's reference [10].

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Load R1, R2
     - 70 kΩ
     - Table 2
   * - Ibias
     - 14 µA
     - Table 2
   * - W/L of M1 to M4, M5 and M6, M7, M8
     - 4, 8, 16, 4
     - Table 2
   * - Supply
     - 5 V
     - Tables 1 and 3
   * - µn, tox
     - 350 cm²/V·s, 9 nm
     - Assumed, Razavi's level-1 NMOS
   * - µn·Cox
     - 134 µA/V²
     - From µn and tox
   * - VTH
     - 0.7 V
     - Assumed, Razavi's level-1 NMOS
   * - λ
     - 0.1 /V, left out of gm
     - Assumed, Razavi's level-1 NMOS

Table 2 does not say which of M7 and M8 carries Ibias. The module takes M8
(W/L 4) as the diode and M7 (W/L 16) as the tail, which draws 350 µW from
5 V against the 325 µW that the paper reports (section 5, part A, item 4);
the other reading would draw 88 µW. The W/L ratios are taken as effective
ratios, because the paper gives no gate length. This is the operating point
that the model implies.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Tail current, M7
     - 56 µA
   * - Drain current of M5 and M6
     - 28 µA each
   * - Overdrive of M5 and M6
     - 0.228 V
   * - VGS of M5 and M6
     - 0.93 V, plus their body effect
   * - gm of M5 and M6
     - 245 µS
   * - Differential input that steers the whole tail
     - 0.32 V
   * - Output common mode
     - 3.04 V
   * - Supply power
     - 350 µW

So gm·R is 17.17 and (2/π)·gm·R is 10.93. The table gives both recomputed
gains, and the paper's equation (19), gm·R without the switching factor, with
which the paper compares its 1.55 V.

.. list-table::
   :header-rows: 1

   * - Method
     - Gain
     - Against 23.80 dB
     - Against 24.17 dB
   * - Amplitudes, 1.55 V over 100 mV
     - 23.81 dB
     - +0.01 dB
     - −0.36 dB
   * - Model, (2/π)·gm·R
     - 20.77 dB
     - −3.03 dB
     - −3.40 dB
   * - Equation (19), gm·R
     - 24.70 dB
     - +0.90 dB
     - +0.53 dB

The paper's own numbers support 23.80 dB. Its output and the 100 mV input
that both of its section 5 gains imply give 23.81 dB, which the paper cuts
to two decimals as it cuts 16.26 dB to 16.25 dB. No number in the paper
gives Table 3's 24.17 dB. The model lies 3 dB under both published values,
more than the 0.37 dB between them, so it cannot choose between them. Its
gain moves by 10·log10 of µn·Cox, of W/L and of the drain current, so the gap
is a factor of two in their product, which the assumed process parameters
leave open. λ, which the model leaves out, adds only 0.41 dB at 1 V across
M5.

Mixer sizing
------------

``cesprim size mixer`` picks the mixer's sizes from the operating-point tables
and prints its predicted gain, THD, current and headroom. Add ``--simulate`` to
run the schematic transient of the same sizing and compare it with the
prediction. It takes about a minute. Add ``--refine`` instead to hold the
choice to the simulation: it starts from the table-based choice and changes
the load length, then the LO levels and the RF common mode, until the
schematic transient meets every target or its limit of 60 runs is reached
(see Refining by simulation below). It takes a few minutes.

The sizing searches around the follow-up point of the design review (Design
review, R7), which ``cesprim size mixer --follow-up`` reports without a
search: the RF pair's width, the switches' width, the RF common mode, the
LO high level (the LO swing stays 0.8 V) and the load length. It keeps the
sizing whose smallest margin over the targets is largest. The load's tc1 and
tc2 come from the kit's model card. At the typical resistor they are
-2.47e-3/K and 2.7e-6/K², and tc1 follows the sheet resistance at the low and
high corners. The coefficients apply to the load's body. Its heads, under 1 %
of the load, keep their 25 °C value.

Gain is (2/π)·gm·R, with gm of one RF device from the tables and R one load at
the point's temperature. THD is the RF pair's third harmonic,
A²/(32·Vov²) with A = 100 mV and Vov = 2/(gm/ID), divided by 3 for the
square-wave LO. The tables hold the body at the source, so the prediction
leaves out the body effect of the RF pair and the switches. The mirror ratio
comes from the tables, scaled to 9.55 at a 0.3 V tail, tt, 27 °C, which is what
the mirror bench reads.

In the sizing, ``pair_width`` and ``pair_fingers`` count both sides of the RF
pair together: ``pair_width = 50.0`` with ``pair_fingers = 8`` is four
fingers of 6.25 um on each side. ``switch_width`` and ``switch_fingers`` are
those of one switch.

Fingers
~~~~~~~

Every RF device and every switch is drawn as an even number of fingers of at
most 8 um each, and the sizing counts them by one rule (``fingers`` in
``cesprim/sizing/mixer.py``): the width over 8 um rounded up, and then up to
the next even count. At 8 um a finger keeps a two-row cell under the 14 um
row height at which it needs a tap strip between its rows (Primitives,
Latch-up taps).

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Fingers
   * - RF pair, each side
     - 25 um
     - 4 of 6.25 um (``pair_fingers = 8``, both sides)
   * - Each switch
     - 16 um
     - 2 of 8 um (``switch_fingers = 2``)

The count is even because no common-centroid arrangement places an odd count
a side. The former sizing drew the RF pair as five fingers of 5 um a side.
Two rows of five put three A and two B fingers in one row and two A and three
B in the other, so the two sides' centroids stand a fifth of the row pitch
apart across the rows. One row of ten cannot do it either: five finger
positions never average to the row's centre, so the centroids stand at least
a fifth of the finger pitch apart along the row. The switching quad draws each switch as its fingers in ABBA
about the shared source, which again needs an even count. The schematic
types each switch as that many finger instances (``M3_0``, ``M3_1`` of W
8 um), as it types the RF pair, and the refinement's transient draws the
same fingers, so the refined figures come from the drawn devices.

Loads
~~~~~

Each load is one ``res_xhigh_po_2p85`` of the full length, w 2.85 um. The
former loads were ``res_xhigh_po_1p41`` of 37 um. The offset floor (see
Offset floor at the cold end below) asks for about 96 um² of w·l per load,
which a 1.41 um load reaches only at 68 um, twice the resistance that the
gain needs. At 2.85 um the same 54.6 kOhm takes 76.35 um, 218 um² per load,
more than twice the floor, and the refinement below settles at 76 um. The
layout draws each load as two units of half the length in series, which LVS
merges into one resistor of the full length, so the load length keeps to a
0.01 um grid whose half lies on the 5 nm manufacturing grid.

The table search scales its load lengths by 2.0636, the length at 2.85 um of
the resistance of one um at 1.41 um (body and heads, from the kit's model
card, the same to 0.011 % over 24 um to 60 um at all three resistor corners),
so that it searches the same resistances as before: 49.53 um to 123.82 um in
place of 24 um to 60 um. The follow-up point's 36 um becomes 74.29 um. The
refinement's length step is 1 um, close to the former 0.5 um at 1.41 um
scaled by the same factor.

Offset floor at the cold end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset floor of each load is w·l of at least 34 um² at a 0.88 V drop,
scaled by the square of the drop (Gilbert-cell mixer, Budgets). The drop
that counts is the largest, at -40 °C with the kit's high resistor corner,
because the body's tc1 there is -1.47e-3 - 5e-7·rs, -2.62e-3/K at the high
corner's 2300 ohm/sq, and it raises the body to 1.18 times its 25 °C value
on top of the corner's 1.15. The load there is 1.365 times the typical load
at 27 °C, and the drop about 1.36 times the drop at tt, 27 °C. The table model takes the largest drain current times the
load, coefficients applied, over the five process corners at -40 °C, 3.0 V
with the high resistor (``mixer.cold_drop``), and the refinement takes the
largest supply less the IF level at the operating point over its five cold
runs, in which the load carries the same coefficient. Before, both took the
drop at tt, 27 °C, and the floor was about 1.36² = 1.85 times too low.

.. list-table:: Sizes from ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026 at 17:59 UTC, which prints the table-based choice before it refines it
   :header-rows: 1

   * - Device
     - Starting sizing
     - Follow-up point
     - Table-based choice
     - Refined
   * - RF pair M1, M2
     - W 20 um, L 1 um, 4 fingers each
     - W 40 um over both sides
     - W 50 um over both sides, L 1 um, 4 fingers of 6.25 um a side
     - as the table-based choice
   * - Switches M3 to M6
     - W 4 um, L 0.5 um
     - W 8 um
     - W 16 um, L 0.5 um, 2 fingers of 8 um
     - as the table-based choice
   * - Loads R1, R2
     - about 44 kOhm
     - 74.29 um, about 53 kOhm
     - 61.91 um, 44.4 kOhm (37.7 and 51.0 kOhm at the low and high corners)
     - 76 um, 54.5 kOhm (46.3 and 62.6 kOhm at the low and high corners)
   * - Tail mirror
     - 1:10 of 4 um by 2 um units from 4 uA
     - the same
     - the same
     - the same
   * - LO levels
     - 1.4 V and 2.2 V
     - 0.9 V and 1.7 V
     - 0.9 V and 1.7 V
     - 0.93 V and 1.73 V
   * - RF common mode
     - 1.3 V
     - 1.1 V
     - 1.4 V
     - 1.4 V

The load values are those of one ``res_xhigh_po_2p85`` load at 25 C. The
starting sizing is the block's first sizing, checked on the schematic before
the sizing code existed, and its gain falls under 12 dB at 125 C with the low
resistor once the loads' coefficient is applied (Design review, R7). The
refined sizes replace it. They differ from the table-based choice only in the
load length and the LO levels, which the refinement sets by simulation (see
Refining by simulation below). The refinement writes them to
``data/sizing/mixer.toml``, and ``cesprim schematic`` types the mixer's
schematic, symbol and testbenches from that file.

.. list-table:: Predictions of the table-based choice at 3.0 V with the resistor corners, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026 at 17:59 UTC
   :header-rows: 1

   * - Corner
     - Gain at 125 C, low resistor (dB)
     - THD at -40 C, high resistor (%)
   * - tt
     - 13.40
     - 1.15
   * - ss
     - 13.34
     - 1.14
   * - ff
     - 13.45
     - 1.15
   * - sf
     - 13.48
     - 1.13
   * - fs
     - 13.33
     - 1.14

The table-based choice meets every target in the prediction, with at least
13.33 dB at the hot, low resistor points, at most 1.15 % THD at the cold, high
resistor points, 43.2 uA of active current with the reference, and 176.4 um²
per load against a floor of 59.9 um² at the largest cold drop of 1.168 V. At
-40 C, 3.0 V with the high resistor the smallest margins are 0.08 V across
the conducting switch over its saturation voltage, 0.06 V across the RF pair
over its saturation voltage plus 0.1 V, and 0.10 V on the tail, so no device
leaves saturation there in the prediction. At some ss and fs points the RF
pair's VDS falls to 0.26 V, under the tables' lowest 0.3 V, and its gm is then
read at 0.3 V, which the sizing prints as a note. The table model leaves the
fingers out, so these figures are those of the former five fingers a side as
well.

Prediction against simulation
-----------------------------

``cesprim size mixer --simulate`` writes a Gilbert-cell netlist of the chosen
sizes with the kit's devices, each RF device and each switch as its fingers,
and runs the transient with the testbenches' drive. The gain is the
differential IF at 1 MHz, taken by a Fourier over exactly one IF period after
0.3 us on 20,000 points (the default 200 points fold the 199 MHz product onto
1 MHz). ngspice leaves out the resistor's temperature coefficient, so each
load's length is scaled by the body's coefficient at the run's temperature. A
resistor corner at a process corner other than tt is the kit's resistor
parameter file included after the process section.
``cesprim.sizing.compare`` holds the two within a factor of 2 in linear gain,
and ``tests/test_sizing.py`` tests it.

.. list-table:: The table-based choice, ``cesprim size mixer --simulate`` on 25 December 2026 at 18:26 UTC
   :header-rows: 1

   * - Point
     - Load (um)
     - Predicted (dB)
     - Simulated (dB)
     - Ratio
     - Simulated THD (%)
   * - tt, 27 C, 3.3 V, typical resistor
     - 61.61
     - 19.03
     - 16.74
     - 1.30
     - 0.87
   * - fs, 125 C, 3.0 V, low resistor, the worst predicted
     - 49.23
     - 13.33
     - 11.37
     - 1.25
     - 0.54
   * - tt, -40 C, 3.0 V, low resistor
     - 71.94
     - 21.08
     - 18.22
     - 1.39
     - 1.32
   * - tt, -40 C, 3.0 V, high resistor
     - 73.15
     - 23.85
     - 20.84
     - 1.41
     - 1.25
   * - tt, 125 C, 3.0 V, low resistor
     - 49.23
     - 13.40
     - 11.54
     - 1.24
     - 0.56
   * - tt, 125 C, 3.0 V, high resistor
     - 47.38
     - 15.69
     - 13.76
     - 1.25
     - 0.55

The load column is the length that carries the body's coefficient at the
point's temperature. The last four rows are the crossing run at both
temperature extremes with both resistor corners. The prediction agrees with
the simulation within the factor of 2 at every point, but it reads 1.9 dB to
3.0 dB high everywhere. The simulated tail sits at 0.38 V at tt, 27 C against
a predicted 0.55 V, because the tables hold the body at the source and the
prediction leaves out the body effect and the switches' share of the RF
current. At 125 C with the low resistor the simulation reads 11.4 dB to
11.5 dB, under the specification's 12 dB, so the table-based choice does not
meet the gain target in simulation, and ``--simulate`` exits non-zero and
prints each such point as unmet.

Refining by simulation
~~~~~~~~~~~~~~~~~~~~~~

Because the prediction reads high, the table-based choice is only a starting
point. ``cesprim size mixer --refine`` (which implies ``--simulate``) checks
each candidate with the same schematic transient, one thread per ngspice run,
at most three runs at once, each point in its own folder under
``build/sizing/refine/``. With ``--write FILE`` it also writes the chosen
sizing to FILE as TOML, headed by the command and by whether every target was
met in simulation. A candidate is judged at these points:

.. list-table::
   :header-rows: 1

   * - Points
     - Target
   * - The five process corners at 125 C, 3.0 V, low resistor
     - Gain at least 13 dB, the gain budget, which leaves extraction a
       margin over the specification's 12 dB (Gilbert-cell mixer, Budgets)
   * - The five process corners at -40 C, 3.0 V, high resistor
     - THD at most 1.5 %, the conducting switch's VDS at the IF trough at
       least its saturation voltage, and the RF pair's VDS at least its
       saturation voltage plus 0.1 V, the headroom rule (Gilbert-cell mixer,
       Budgets)
   * - The same five cold points
     - Load w·l at least 34 um² scaled by the square of the drop over 0.88 V,
       the offset budget (Gilbert-cell mixer, Budgets), at the largest drop
       across a load over the five points, the supply less the IF at the
       operating point
   * - Every point run, and tt, 27 C, 3.3 V, typical resistor
     - Active current with the reference at most 50 uA, the larger of the
       operating point's and the transient's mean supply current (Gilbert-cell
       mixer, Budgets)

The switch headroom is read from the transient, not from the tables. ngspice
writes the IF nodes, the switch sources, the LO and each switch's vdsat, gm
and ID after the settling time, each from the switch's first finger. At the
lowest sample of each IF output, the switch whose LO gate is high conducts
into it, and its VDS is the IF there minus its source at the same instant.
Its saturation voltage is the larger of the model's vdsat and 2·ID/gm, the
measure the prediction uses. The tighter of the two IF outputs counts.

The RF pair's VDS is its drain, the switch sources, minus the tail node, and
its saturation voltage is again the larger of the device's own vdsat and
2·ID/gm, read at every sample after the settling time for both RF devices.
The figure is the least VDS over saturation plus 0.1 V. During each LO edge
both switches of a pair conduct at a lower gate voltage and pull the switch
sources down for about 0.3 ns, so the samples within 0.4 ns (twice the edge)
of an edge's start are left out of the figure. ``--refine`` prints the
margin over every sample, edges included, beside it, but that one is not a
target. Away from the edges the least margin falls where one RF device
carries the RF peak, about 33 uA of the 38 uA tail, and its 2·ID/gm is
larger than at the quiescent current.

The tail mirror's accuracy is printed as a figure, not a target: the mean
of the tail units' drain currents over the IF period, over 10 times the
4 uA reference.

The search moves the load length first. When the gain is short, the next
length is the present one times the missing gain as a linear factor, rounded
up to the 1 um grid and at least one step longer, and never past the length
at which the area floor would fail once the cold points of a candidate have
given a floor. When the gain is met but the cold points are not, it tries one
step shorter. Only if the length alone fails does it move the LO levels (both
by the same step, so the swing stays 0.8 V) and the RF common mode, in the
steps -0.1 V LO, then -0.1 V on both, then -0.1 V common mode, and so on. A
candidate that misses only the RF pair's margin moves the bias straight away,
because the load length does not set the RF pair's VDS.

Before those fixed steps go on, the search tries one balancing move. It is
made when a candidate misses only the RF pair's target and the conducting
switch holds more margin than the RF pair lacks. Both LO levels then move up
by half the difference of the two margins, on the 0.01 V grid and by at least
one step, and the swing stays 0.8 V. The switch sources follow the LO, so the
RF pair's VDS gains what the conducting switch's VDS loses, volt for volt,
and a shift of half the difference would leave the two margins equal. The
balanced candidate starts from the shortest load length that met the gain.
The move is made only once in a search, and the fixed steps follow if it
does not meet every target.

The cold points run only once the hot points meet the gain, so a candidate
short of gain costs six runs and a full one eleven. A candidate short of gain
has no cold drop, so its area target reads "not run". The search stops at
60 runs and never starts a batch that would pass them. A failed run, or one
whose output cannot be read, leaves its figures missing, and a missing figure
is unmet. It keeps the first candidate that meets every target, or else the
one with the largest smallest margin, and exits non-zero when a target is
unmet or the comparison fails.

.. list-table:: Candidates of ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026 at 17:59 UTC
   :header-rows: 1

   * - Load, LO levels, RF common mode
     - Runs
     - Least gain at 125 C, low resistor
     - Most THD at -40 C, high resistor
     - Switch VDS over saturation at -40 C
     - RF pair VDS over saturation + 0.1 V at -40 C
     - Result
   * - 61.91 um, 0.9 V and 1.7 V, 1.4 V, the table-based choice
     - 6
     - 11.37 dB
     - not run
     - not run
     - not run
     - gain short
   * - 75 um, 0.9 V and 1.7 V, 1.4 V
     - 6
     - 12.99 dB
     - not run
     - not run
     - not run
     - gain short by 0.01 dB
   * - 76 um, 0.9 V and 1.7 V, 1.4 V
     - 11
     - 13.10 dB
     - 1.164 %
     - +0.066 V
     - -0.003 V
     - RF pair alone short, LO balanced next
   * - 76 um, 0.93 V and 1.73 V, 1.4 V
     - 11
     - 13.15 dB
     - 1.152 %
     - +0.040 V
     - +0.021 V
     - every target met, chosen

The run was made on 25 December 2026 from 17:59 to 18:02 UTC. It tried these
four candidates in 34 of its 60 runs and took 2 min 30 s. The first three only
lengthen the loads of the table-based choice. At 76 um the gain is met and
only the RF pair is short, so the balancing move raises both LO levels by
0.03 V, half of the 0.069 V between the two margins on the 0.01 V grid. In
the fourth candidate the switch's margin fell by 0.026 V, the RF pair's rose
by 0.024 V and the least gain rose by 0.05 dB. That candidate meets every
target, so the search stops there and writes it to
``data/sizing/mixer.toml``. Its sizes are the refined column of the sizes
table under Mixer sizing.

The former sizing, refined at 09:10 UTC the same day with five fingers a
side, one instance a switch, loads of w 1.41 um and the floor at the 27 C
drop, chose 37 um loads (76.35 um at 2.85 um) with the LO at 0.94 V and
1.74 V, and read a least gain of 13.165 dB, 1.120 % THD, +0.034 V on the
switch and +0.021 V on the RF pair. The new sizing reads within 0.02 dB,
0.03 % and 0.006 V of those figures, with the loads 0.35 um shorter in the
2.85 um equivalent and the LO 0.01 V lower.

.. list-table:: The chosen sizing, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026 at 17:59 UTC
   :header-rows: 1

   * - Point (3.0 V)
     - Predicted (dB)
     - Simulated (dB)
     - Ratio
     - THD (%)
     - Tail (V)
     - IF trough (V)
     - Switch VDS / saturation (V)
     - Supply (uA)
   * - tt, 125 C, low
     - 15.18
     - 13.30
     - 1.241
     - 0.557
     - 0.449
     - 2.041
     - 1.230 / 0.164
     - 43.14
   * - ss, 125 C, low
     - 15.12
     - 13.18
     - 1.250
     - 0.536
     - 0.422
     - 2.048
     - 1.287 / 0.166
     - 42.97
   * - ff, 125 C, low
     - 15.23
     - 13.42
     - 1.233
     - 0.577
     - 0.477
     - 2.035
     - 1.172 / 0.162
     - 43.29
   * - sf, 125 C, low
     - 15.26
     - 13.43
     - 1.234
     - 0.570
     - 0.508
     - 2.033
     - 1.129 / 0.163
     - 43.41
   * - fs, 125 C, low
     - 15.11
     - 13.15
     - 1.253
     - 0.539
     - 0.391
     - 2.052
     - 1.332 / 0.165
     - 42.80
   * - tt, -40 C, high
     - 25.63
     - 22.48
     - 1.437
     - 1.144
     - 0.324
     - 0.892
     - 0.258 / 0.107
     - 42.55
   * - ss, -40 C, high
     - 25.57
     - 22.39
     - 1.443
     - 1.114
     - 0.298
     - 0.909
     - 0.320 / 0.108
     - 42.31
   * - ff, -40 C, high
     - 25.63
     - 22.56
     - 1.424
     - 1.152
     - 0.351
     - 0.879
     - 0.199 / 0.108
     - 42.75
   * - sf, -40 C, high
     - 25.60
     - 22.57
     - 1.417
     - 1.089
     - 0.382
     - 0.873
     - 0.152 / 0.113
     - 42.91
   * - fs, -40 C, high
     - 25.53
     - 22.34
     - 1.444
     - 1.119
     - 0.267
     - 0.923
     - 0.376 / 0.106
     - 42.03

The nominal point (tt, 27 C, 3.3 V, typical resistor) simulated 18.47 dB
against 20.81 dB predicted (ratio 1.310) with a 1.049 V drop across each
load. The prediction agrees with the simulation within the factor of 2 at all
eleven points, at ratios of 1.233 to 1.444. Every target is met in
simulation:

.. list-table::
   :header-rows: 1

   * - Target
     - Simulated, worst point
     - Margin
   * - Gain at 125 C, 3.0 V, low resistor, at least 13 dB
     - 13.146 dB, fs
     - 0.146 dB
   * - THD at -40 C, 3.0 V, high resistor, at most 1.5 %
     - 1.152 %, ff
     - 0.348 %
   * - Conducting switch's VDS over its saturation voltage at -40 C
     - 0.152 V against 0.113 V, sf
     - 0.040 V
   * - RF pair's VDS over its saturation voltage plus 0.1 V at -40 C, away
       from the LO edges, at least 0 V
     - 0.263 V against 0.142 V, fs
     - 0.021 V
   * - Active current with the reference, at most 50 uA
     - 43.409 uA, sf at 125 C
     - 6.591 uA
   * - Load area over the offset floor
     - 216.6 um² against 90.7 um² at the 1.437 V drop of sf, -40 C
     - 125.9 um²

The largest cold drop, 1.437 V at sf, is 1.37 times the 1.049 V drop at tt,
27 C. The floor at the 27 C drop would be 48.3 um².

The gain margin is small. At the table-based LO levels, 75 um fell 0.01 dB
short, so the 1 um grid puts the load one step over the edge, and the
balancing move added 0.05 dB. The margin left is what extraction and layout
may take before the 13 dB gain budget is used up. The area floor no longer
holds the length back: at the simulated cold drop per length it allows
loads up to 181 um.

The tables still call the cold switch headroom unmet for this sizing (a
margin of -0.392 V at -40 C with the high resistor, where they put the trough
at about 0.61 V to 0.63 V), while the transient puts the trough at 0.87 V to
0.92 V and the switch 0.040 V clear of saturation at its tightest. The
prediction takes the full predicted IF swing off the drop, and that swing is
the 1.8 dB to 3.2 dB too high that the ratios above show. ``--refine``
therefore decides by the simulated figures and prints the table-based
targets only as the prediction. Its exit status follows the simulated
targets and the comparison.

The RF pair and the tail mirror of the chosen sizing, from the same run:

.. list-table:: RF pair and tail mirror, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026 at 17:59 UTC
   :header-rows: 1

   * - Point (3.0 V)
     - RF pair VDS / saturation (V)
     - Margin over saturation + 0.1 V (V)
     - Margin, LO edges included (V)
     - Tail (V)
     - Tail current (uA)
     - Tail over 10 × 4 uA
   * - tt, -40 C, high
     - 0.293 / 0.141
     - +0.052
     - -0.044
     - 0.324
     - 38.55
     - 9.638
   * - ss, -40 C, high
     - 0.274 / 0.142
     - +0.031
     - -0.062
     - 0.298
     - 38.31
     - 9.578
   * - ff, -40 C, high
     - 0.312 / 0.139
     - +0.073
     - -0.024
     - 0.351
     - 38.75
     - 9.688
   * - sf, -40 C, high
     - 0.321 / 0.140
     - +0.081
     - -0.019
     - 0.382
     - 38.91
     - 9.728
   * - fs, -40 C, high
     - 0.263 / 0.142
     - +0.021
     - -0.069
     - 0.267
     - 38.03
     - 9.507
   * - tt, 125 C, low
     - 0.347 / 0.212
     - +0.035
     - -0.067
     - 0.449
     - 39.14
     - 9.785
   * - ss, 125 C, low
     - 0.325 / 0.216
     - +0.009
     - -0.089
     - 0.422
     - 38.98
     - 9.744
   * - ff, 125 C, low
     - 0.371 / 0.209
     - +0.062
     - -0.044
     - 0.477
     - 39.29
     - 9.822
   * - sf, 125 C, low
     - 0.380 / 0.210
     - +0.070
     - -0.039
     - 0.508
     - 39.41
     - 9.853
   * - fs, 125 C, low
     - 0.315 / 0.215
     - -0.001
     - -0.095
     - 0.391
     - 38.80
     - 9.700

The tail is the operating point's. Over the IF period it dips at most 2 mV
below it. Away from the LO edges the RF pair keeps its margin at every cold
point, and the least is +0.021 V at fs, where the prediction gives 0.085 V.
The prediction takes the saturation voltage at the quiescent current,
0.096 V at fs, while at the RF peak the transient reads 0.142 V. At 125 C,
where the target does not apply, the margin reads -0.001 V at fs, because
the saturation voltage rises with temperature. With the LO edges included no
point keeps the margin. The least of them, -0.095 V at fs, 125 C, still
leaves the RF pair 0.005 V over its saturation voltage.

The tail mirror reads 9.507 at fs, -40 C, the lowest tail (0.267 V), and
9.578 to 9.728 at the other cold corners, against the mirror bench's 9.51 to
9.56 at a 0.3 V tail (Primitives, Tail mirror).

Sign-off of the refined sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The refinement simulates only the eleven points above. After it,
``cesprim schematic`` and ``cesprim netlist`` retyped the schematic, its
symbol and the five testbenches from ``data/sizing/mixer.toml``, and
``cesprim schematic --check`` and ``cesprim netlist --check`` passed. The
mixer's sign-off configuration runs that schematic at all 30 points of the
specification (the five corners at -40, 27 and 125 C, each at 3.0 V and
3.6 V), with the loads at the typical resistor, because ngspice ignores the
kit's temperature coefficient of the load resistor. The resistor corners
with the coefficient applied are simulated by the refinement and by the
temperature check of the mixer document. Extraction is not yet checked,
because it comes with the layout.

.. list-table:: Runs on the schematic of the refined sizing, 25 December 2026
   :header-rows: 1

   * - Run
     - Figures
   * - ``signoff run signoff/gilbert_mixer.toml``, 18:09 to 18:14 UTC
     - Every binding row met on the schematic at all 30 points (verdict
       OPEN, because the rows wait for the layout): least gain 16.21 dB (fs,
       125 C, 3.0 V), greatest THD 1.463 % (ff, -40 C, 3.6 V), active current
       41.97 uA to 43.40 uA, off current at most 5.53 nA, start-up at most
       0.401 us, reference 4.0000 uA to 4.0009 uA, offset -13.27 mV to
       +12.82 mV (mean ±3 sigma of 30 fixed-seed samples at tt), input noise
       17.43 to 17.51 nV/√Hz (Gilbert-cell mixer, Results on the schematic)
   * - ``cesprim size mixer --against build/signoff/gilbert_mixer/spec/values.csv``
     - The prediction reads high by a ratio of 1.264 to 1.432 (fs, -40 C,
       3.0 V), within the factor of 2 at all 30 points
   * - ``cesprim check tempco build/xschem/gilbert_mixer.spice``, 18:15 UTC
     - Passes at its 20 points, least gain 13.03 dB (fs, 125 C, 3.0 V, low
       resistor), greatest THD 1.356 % (ff, -40 C, 3.6 V, high resistor), in
       98 s with two runs at once
   * - ``cesprim review offset-hand``
     - Hand 3 sigma 14.10 mV at the 1.054 V drop against ``signoff``'s
       13.04 mV, a ratio of 1.081
   * - ``cesprim review offset-cold``, 18:19 UTC
     - Offset at tt, -40 C, 3.0 V with the high resistor corner, the loads'
       coefficient applied, over 100 fixed-seed samples (seeds 1 to 100):
       mean -0.13 mV, sigma 6.32 mV, mean ±3 sigma -19.09 mV to +18.83 mV,
       a recorded figure and not a gate
