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
the point's temperature. The RF device is looked up at its own current density,
half the tail current over the width of one side (see The RF pair's density
below). THD is the RF pair's third harmonic,
A²/(32·Vov²) with A = 100 mV and Vov = 2/(gm/ID), divided by 3 for the
square-wave LO. The tables hold the body at the source, so the prediction
leaves out the body effect of the RF pair and the switches. The mirror ratio
comes from the tables, scaled to 9.55 at a 0.3 V tail, tt, 27 °C, which is what
the mirror bench reads.

In the sizing, ``pair_width`` and ``pair_fingers`` count both sides of the RF
pair together: ``pair_width = 60.0`` with ``pair_fingers = 8`` is four
fingers of 7.5 um on each side. ``switch_width`` and ``switch_fingers`` are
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
     - 30 um
     - 4 of 7.5 um (``pair_fingers = 8``, both sides)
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
gain needs. At 2.85 um the former 54.6 kOhm took 76.35 um, 218 um² per load,
more than twice the floor. The refinement below settles at 73 um,
52.3 kOhm, 208 um² per load against a floor of 83 um². The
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

.. list-table:: Sizes from ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, 19:41 to 19:43 UTC, which prints the table-based choice before it refines it
   :header-rows: 1

   * - Device
     - Starting sizing
     - Follow-up point
     - Table-based choice
     - Refined
   * - RF pair M1, M2
     - W 20 um, L 1 um, 4 fingers each
     - W 40 um over both sides
     - W 60 um over both sides, L 1 um, 4 fingers of 7.5 um a side
     - as the table-based choice
   * - Switches M3 to M6
     - W 4 um, L 0.5 um
     - W 8 um
     - W 16 um, L 0.5 um, 2 fingers of 8 um
     - as the table-based choice
   * - Loads R1, R2
     - about 44 kOhm
     - 74.29 um, about 53 kOhm
     - 70.16 um, 50.3 kOhm (42.7 and 57.8 kOhm at the low and high corners)
     - 73 um, 52.3 kOhm (44.5 and 60.2 kOhm at the low and high corners)
   * - Tail mirror
     - 1:10 of 4 um by 2 um units from 4 uA
     - the same
     - the same
     - the same
   * - LO levels
     - 1.4 V and 2.2 V
     - 0.9 V and 1.7 V
     - 0.8 V and 1.6 V
     - 0.93 V and 1.73 V
   * - RF common mode
     - 1.3 V
     - 1.1 V
     - 1.35 V
     - 1.35 V

The load values are those of one ``res_xhigh_po_2p85`` load at 25 C. The
starting sizing is the block's first sizing, checked on the schematic before
the sizing code existed, and its gain falls under 12 dB at 125 C with the low
resistor once the loads' coefficient is applied (Design review, R7). The
refined sizes replace it. They differ from the table-based choice only in the
load length and the LO levels, which the refinement sets by simulation (see
Refining by simulation below). The refinement writes them to
``data/sizing/mixer.toml``, and ``cesprim schematic`` types the mixer's
schematic, symbol and testbenches from that file.

.. list-table:: Predictions of the table-based choice at 3.0 V with the resistor corners, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, 19:41 UTC
   :header-rows: 1

   * - Corner
     - Gain at 125 C, low resistor (dB)
     - THD at -40 C, high resistor (%)
   * - tt
     - 13.50
     - 0.89
   * - ss
     - 13.40
     - 0.90
   * - ff
     - 13.56
     - 0.93
   * - sf
     - 13.54
     - 0.92
   * - fs
     - 13.38
     - 0.92

The table-based choice meets every target in the prediction, with at least
13.38 dB at the hot, low resistor points, at most 0.93 % THD at the cold, high
resistor points, 43.0 uA of active current with the reference, and 200.0 um²
per load against a floor of 76.5 um² at the largest cold drop of 1.320 V. At
-40 C, 3.0 V with the high resistor the smallest margins are 0.017 V across
the conducting switch over its saturation voltage, 0.021 V across the RF pair
over its saturation voltage plus 0.1 V, and 0.026 V on the tail, so no device
leaves saturation there in the prediction. At every ss and fs point, and at
some tt, ff and sf points, the RF pair's VDS falls under the tables' lowest
0.3 V (to 0.227 V at fs, -40 C), and its gm is then read at 0.3 V, which the
sizing prints as a note. The predicted THD is now lower than the simulated
one (0.93 % against 1.42 % at -40 C), because gm/ID at the corrected density
is lower, so the overdrive that the THD term takes is larger.

Before the density was corrected, the table search chose W 50 um over both
sides, 61.91 um loads, the LO at 0.9 V and 1.7 V and a 1.4 V common mode,
which the refinement of 17:59 UTC that day turned into the former sizing
(76 um loads, the LO at 0.93 V and 1.73 V, 1.4 V). The search now prefers the
wider pair, because at the true density the 50 um pair reads about 1.4 dB
less gain.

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

.. list-table:: The table-based choice, ``cesprim size mixer --simulate`` on 25 December 2026 at 19:49 UTC
   :header-rows: 1

   * - Point
     - Load (um)
     - Predicted (dB)
     - Simulated (dB)
     - Ratio
     - Simulated THD (%)
   * - tt, 27 C, 3.3 V, typical resistor
     - 69.81
     - 19.14
     - 18.07
     - 1.132
     - 0.99
   * - fs, 125 C, 3.0 V, low resistor, the worst predicted
     - 55.79
     - 13.38
     - 12.69
     - 1.084
     - 0.61
   * - tt, -40 C, 3.0 V, low resistor
     - 81.53
     - 21.01
     - 19.51
     - 1.189
     - 1.49
   * - tt, -40 C, 3.0 V, high resistor
     - 82.90
     - 23.78
     - 22.07
     - 1.218
     - 1.38
   * - tt, 125 C, 3.0 V, low resistor
     - 55.79
     - 13.50
     - 12.91
     - 1.070
     - 0.64
   * - tt, 125 C, 3.0 V, high resistor
     - 53.69
     - 15.79
     - 15.10
     - 1.083
     - 0.63

The load column is the length that carries the body's coefficient at the
point's temperature. The last four rows are the crossing run at both
temperature extremes with both resistor corners. The prediction agrees with
the simulation within the factor of 2 at every point, and it reads 0.6 dB to
1.7 dB high, most in the cold. The former table model, with the RF pair at
half its density, read 1.9 dB to 3.0 dB high for its own choice in the run
of 18:26 UTC that day. Where the rest of the gap comes from is worked out
below. At fs, 125 C with the low resistor the simulation reads 12.69 dB,
over the specification's 12 dB and under the 13 dB gain target of the
refinement, which lengthens the loads from there.

The RF pair's density
~~~~~~~~~~~~~~~~~~~~~

The table model looks the RF device up at its drain current over the width of
one side, ``drain / (pair_width / 2)``. Before 25 December 2026 it divided by
``pair_width``, which counts both sides, so each RF device was read at half
its current density, with too high a gm/ID. At tt, 27 C on the former sizing
(W 50 um over both sides) the model gave gm/ID 16.46 and gm 318 uS, and with
one side's width it gives 13.96 and 269 uS. The pair's own gm bench, run on
the schematic of that pair (``pair_cc2_n_w6p25_l1_f4``) by ``tools/hand_gm``
earlier on 25 December 2026, read 284.1 uS at 20 uA a side, gm/ID 14.2, at
the bench's 0.3 V source. The error put the predicted gain about 1.4 dB too
high.

``tests/test_sizing.py`` holds the density that the model uses on the
committed sizing at tt, 27 C to half the 38.58 uA tail over one side's width,
read back from the tables at the VGS the model chose. A second test doubles
the pair's width and holds the density to half, per tail current. Both fail
on the former code.

.. list-table:: The prediction over ``signoff``'s simulated gain at the 30 points on the schematic, ``cesprim size mixer --against build/signoff/gilbert_mixer/spec/values.csv``
   :header-rows: 1

   * - Model and sizing
     - ``signoff`` run on the schematic
     - Ratio
   * - Both sides' width, former sizing
     - 18:09 to 18:14 UTC
     - 1.264 to 1.432 (fs, -40 C, 3.0 V)
   * - One side's width, former sizing
     - 19:37 to 19:41 UTC, the same schematic
     - 1.079 to 1.214 (fs, -40 C, 3.0 V)
   * - One side's width, refined sizing
     - 19:44 to 19:46 UTC
     - 1.072 to 1.239 (fs, -40 C, 3.0 V)

All runs were made on 25 December 2026. The ratios are linear gain over
linear gain, so 1.12 at 27 C is about 1 dB. The ratio grows towards the cold
end, from about 1.08 at 125 C to about 1.2 at -40 C.

Where the remaining gap comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the RF pair's gm is read at the width of one side, the prediction
(2/π)·gm·R still reads above the transient, by 0.5 dB to 1.8 dB for the sizing
that ``cesprim size mixer --refine --write data/sizing/mixer.toml`` chose on
25 December 2026 from 19:41 to 19:43 UTC (RF pair 60 um over both sides in 7.5 um fingers, switches 16 um, loads 73 um,
LO 0.93 V to 1.73 V, RF common mode 1.35 V). You can account for nearly all
of it with one hand term for each cause. Each term is the factor by which its
cause makes the prediction read high (above 1) or low (below 1), so the terms
multiply to the ratio of predicted to simulated gain.

All three points use the typical resistor, and the prediction is the sizing
model's with the load's temperature coefficient applied, as the refinement
prints it. The point at tt, 27 °C, 3.3 V is the refinement's own transient.
The refinement runs -40 °C and 125 °C only
with the high and the low resistor, so its tt, 27 °C netlist was run again in
ngspice-45 for fs, -40 °C, 3.0 V and tt, 125 °C, 3.0 V, with the corner, the
temperature, the supply and the load length (scaled by the body's
coefficient) changed, on 25 December 2026 at 19:44 UTC. The device figures in
the terms come from the transients' printed operating points and from ngspice
operating points of a single finger held at the same voltages and current
(25 December 2026, 19:47 to 19:53 UTC).

.. list-table:: Hand terms for the refined sizing with the typical resistor, as a linear ratio and in dB
   :header-rows: 1

   * - Cause
     - Hand term
     - tt, 27 °C, 3.3 V
     - fs, -40 °C, 3.0 V
     - tt, 125 °C, 3.0 V
   * - Body effect, which the tables leave out
     - The gm/ID of an RF finger with its body at its source over its gm/ID
       with its body at ground and its source at the tail, at the
       transient's current and VDS, times the current of a mirror unit at
       the predicted tail over its current at the tail lowered by the
       threshold shift, times the tables' gm/ID at the predicted RF VDS over
       that at the transient's
     - 0.979 (-0.19 dB)
     - 0.995 (-0.04 dB)
     - 0.974 (-0.23 dB)
   * - Switches' loss
     - (gs + gds)/gs times the magnitude of 1 + jωC/(gs + gds) at 100 MHz,
       where gs is gm + gmbs + gds of the conducting switch, gds that of the
       RF device, and C the capacitance at the switches' common source
     - 1.009 (+0.08 dB)
     - 1.009 (+0.08 dB)
     - 1.012 (+0.10 dB)
   * - LO's finite slope
     - (πτ/T)/sin(πτ/T), where τ is the time in which the differential LO,
       which slews 1.6 V in 0.2 ns, stays within √2·Vov of zero, Vov is that
       of a switch at half the current, and T is the 10.1 ns LO period
     - 1.000 (0.00 dB)
     - 1.000 (0.00 dB)
     - 1.000 (0.00 dB)
   * - RF pair's compression by the 0.1 V differential drive
     - 1/(1 + ¾·(g3/(4·g1) - g2²/(2·g1²))·A²), where A is 0.1 V and g1, g2
       and g3 are the first three coefficients of the tables' drain current
       as a power series in VGS about the predicted point
     - 1.102 (+0.84 dB)
     - 1.165 (+1.33 dB)
     - 1.060 (+0.51 dB)
   * - IF pole
     - The square root of 1 + (2π·1 MHz·R·C)², where C is the 0.5 pF load
       and the 9 fF to 13 fF that the kit's model card puts at the IF end
       of each load resistor
     - 1.014 (+0.12 dB)
     - 1.019 (+0.17 dB)
     - 1.008 (+0.07 dB)
   * - The tables' gm/ID
     - The tables' interpolated gm/ID over that of one 10 um finger at the
       predicted point, times that of a 10 um finger over that of a 7.5 um
       one
     - 1.017 (+0.14 dB)
     - 1.028 (+0.24 dB)
     - 1.010 (+0.09 dB)
   * - The mirror and load models
     - The predicted tail current over ten mirror units at the predicted
       tail, times the predicted load over the load at the transient's
       operating point
     - 0.984 (-0.14 dB)
     - 0.997 (-0.03 dB)
     - 0.981 (-0.17 dB)
   * - Product of the terms
     -
     - 1.104 (+0.86 dB)
     - 1.221 (+1.74 dB)
     - 1.043 (+0.37 dB)
   * - Measured ratio of predicted to simulated gain
     -
     - 1.121 (+1.00 dB)
     - 1.228 (+1.79 dB)
     - 1.062 (+0.52 dB)
   * - Left unexplained, the measured ratio over the product
     -
     - 1.016 (+0.14 dB)
     - 1.006 (+0.05 dB)
     - 1.018 (+0.15 dB)

The predicted gains are 19.52 dB, 22.96 dB and 15.12 dB, and the transients
read 18.53 dB, 21.17 dB and 14.60 dB.

The largest cause is none of the three that the sizing model names. The
testbench drives the RF pair with 0.1 V differential, and at the pair's
overdrive that compresses the fundamental by 0.5 dB at 125 °C and by 1.2 dB
to 1.3 dB at -40 °C. The compression grows in the cold because gm/ID rises
there and the pair's linear range shrinks. Driven with 0.01 V instead, the
same netlists read only 0.19 dB, 0.58 dB and 0.03 dB under the prediction.
The square-law form with Vov = 2/(gm/ID) gives little more than half the
compression, because the pair works in moderate inversion. The same power
series gives the IF THD as a third of the pair's third harmonic, 1.08 %,
1.67 % and 0.65 %, against 1.01 %, 1.40 % and 0.66 % in the transients,
where the sizing model's square-law estimate gives 0.57 %, 0.92 % and
0.34 %.

The body effect makes the prediction read low, not high. With its source at
the tail, the RF finger's slope factor n = 1 + gmbs/gm falls from 1.39 to
1.32 at tt, 27 °C, and its gm/ID at the same current rises by 2.8 % to
4.0 %. The threshold shift of 0.09 V to 0.15 V lowers the tail by as much,
which costs the mirror 1.2 % to 2.3 % of its current. The switches' sources
fall by about the same amount, so the RF pair's VDS hardly changes. The
mirror's share comes from a single mirror unit run at the reference's gate
voltage, because at fs, -40 °C the lowered tail, 0.24 V, lies under the
tables' lowest VDS of 0.3 V.

Neither the LO's slope nor the division at the switches' common source at
100 MHz costs much. By the hand term both switches of a side conduct
together for only 24 ps to 39 ps of each 10.1 ns period, and the capacitance
at their common source, 14 fF to 17 fF, is small against gs at 100 MHz.

.. list-table:: Each cause measured by changing the netlist, 0.01 V differential drive unless the row says otherwise, ngspice-45 on 25 December 2026 from 19:44 to 19:53 UTC
   :header-rows: 1

   * - Cause
     - Change and figure
     - tt, 27 °C, 3.3 V
     - fs, -40 °C, 3.0 V
     - tt, 125 °C, 3.0 V
   * - Body effect
     - Every body tied to its source, the gain over the unchanged netlist's.
       This includes the switches' gmbs, which the hand term leaves out.
     - 0.967
     - 0.982
     - 0.962
   * - Switches' loss
     - The RF side's gm at the operating point over its drain current at
       100 MHz per volt of gate drive, times (2/π) of that current over the
       current into the IF nodes at 1 MHz
     - 1.028
     - 1.032
     - 1.028
   * - LO's finite slope
     - LO edges of 0.02 ns, the gain over that with 0.2 ns
     - 1.000
     - 1.000
     - 1.000
   * - RF pair's compression
     - The gain at 0.01 V over the gain at 0.1 V differential
     - 1.097
     - 1.149
     - 1.058
   * - IF pole
     - The load at the operating point over the IF voltage per IF current
       at 1 MHz
     - 1.014
     - 1.019
     - 1.008

What is left, 1.6 % and 1.8 % at the two tt points, comes from the
switches' loss, which the transients measure at 2.8 % to 3.2 % where the
hand term gives 0.9 % to 1.2 %. In the same series of runs, with the RF pair
replaced by ideal transconductors of the same gm and current, the switching
quad alone still loses 0.9 % to 1.0 %. That loss grows to 7 % to 8 % with
100 fF added at each switch source, and at tt, 27 °C it does not change
with 0.02 ns LO edges. It therefore comes from the charge at the switches'
common source during each LO edge, when both switches are briefly off and
the node dips by about 0.1 V, and not from the LO's slope. The hand term's
division by jωC gives less than 0.05 % of it, so none of the hand terms here
models it. At fs, -40 °C the third-order series overstates the compression,
1.165 against the 1.149 measured, and this hides most of that residue there.
A full Fourier of the pair's current over the tables' curve gives 1.156.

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

.. list-table:: Candidates of ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, 19:41 to 19:43 UTC
   :header-rows: 1

   * - Load, LO levels, RF common mode
     - Runs
     - Least gain at 125 C, low resistor
     - Most THD at -40 C, high resistor
     - Switch VDS over saturation at -40 C
     - RF pair VDS over saturation + 0.1 V at -40 C
     - Result
   * - 70.16 um, 0.8 V and 1.6 V, 1.35 V, the table-based choice
     - 6
     - 12.69 dB
     - not run
     - not run
     - not run
     - gain short
   * - 73 um, 0.8 V and 1.6 V, 1.35 V
     - 11
     - 13.02 dB
     - 1.416 %
     - +0.208 V
     - -0.043 V
     - RF pair alone short, LO balanced next
   * - 73 um, 0.93 V and 1.73 V, 1.35 V
     - 11
     - 13.25 dB
     - 1.424 %
     - +0.095 V
     - +0.063 V
     - every target met, chosen

The run tried these three candidates in 28 of its 60 runs. The table-based
choice is 0.31 dB short of gain at fs, 125 C. At 73 um the gain is met and only
the RF pair is short, so the balancing move raises both LO levels by 0.13 V,
half of the 0.251 V between the two margins, rounded up to the 0.01 V grid.
In the third candidate the switch's margin fell by 0.113 V, the RF pair's rose
by 0.106 V and the least gain rose by 0.23 dB. That candidate meets every
target, so the search stops there and writes it to ``data/sizing/mixer.toml``.
Its sizes are the refined column of the sizes table under Mixer sizing.

.. list-table:: The chosen sizing, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, 19:41 to 19:43 UTC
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
     - 13.88
     - 13.40
     - 1.057
     - 0.665
     - 0.422
     - 2.068
     - 1.257 / 0.165
     - 43.03
   * - ss, 125 C, low
     - 13.78
     - 13.29
     - 1.058
     - 0.640
     - 0.395
     - 2.075
     - 1.314 / 0.166
     - 42.84
   * - ff, 125 C, low
     - 13.94
     - 13.50
     - 1.052
     - 0.688
     - 0.449
     - 2.063
     - 1.200 / 0.163
     - 43.19
   * - sf, 125 C, low
     - 13.92
     - 13.53
     - 1.046
     - 0.682
     - 0.480
     - 2.060
     - 1.156 / 0.164
     - 43.32
   * - fs, 125 C, low
     - 13.76
     - 13.25
     - 1.060
     - 0.641
     - 0.364
     - 2.080
     - 1.360 / 0.165
     - 42.63
   * - tt, -40 C, high
     - 24.14
     - 22.51
     - 1.207
     - 1.390
     - 0.293
     - 0.952
     - 0.315 / 0.106
     - 42.34
   * - ss, -40 C, high
     - 24.18
     - 22.42
     - 1.225
     - 1.345
     - 0.267
     - 0.970
     - 0.379 / 0.107
     - 42.04
   * - ff, -40 C, high
     - 24.34
     - 22.58
     - 1.224
     - 1.424
     - 0.320
     - 0.937
     - 0.254 / 0.106
     - 42.58
   * - sf, -40 C, high
     - 24.32
     - 22.61
     - 1.217
     - 1.391
     - 0.351
     - 0.929
     - 0.204 / 0.109
     - 42.77
   * - fs, -40 C, high
     - 24.25
     - 22.35
     - 1.244
     - 1.341
     - 0.237
     - 0.988
     - 0.439 / 0.105
     - 41.66

The nominal point (tt, 27 C, 3.3 V, typical resistor) simulated 18.53 dB
against 19.52 dB predicted (ratio 1.121) with a 1.003 V drop across each
load. The prediction agrees with the simulation within the factor of 2 at all
eleven points, at ratios of 1.046 to 1.244 (1.233 to 1.444 in the former
refinement, with both sides' width). Every target is met in simulation:

.. list-table:: Targets of the chosen sizing in simulation, from the same run
   :header-rows: 1

   * - Target
     - Simulated, worst point
     - Margin
   * - Gain at 125 C, 3.0 V, low resistor, at least 13 dB
     - 13.250 dB, fs
     - 0.250 dB
   * - THD at -40 C, 3.0 V, high resistor, at most 1.5 %
     - 1.424 %, ff
     - 0.076 %
   * - Conducting switch's VDS over its saturation voltage at -40 C
     - 0.204 V against 0.109 V, sf
     - 0.095 V
   * - RF pair's VDS over its saturation voltage plus 0.1 V at -40 C, away
       from the LO edges, at least 0 V
     - 0.293 V against 0.130 V, fs
     - 0.063 V
   * - Active current with the reference, at most 50 uA
     - 43.324 uA, sf at 125 C
     - 6.676 uA
   * - Load area over the offset floor
     - 208.05 um² against 83.0 um² at the 1.375 V drop at -40 C
     - 125.1 um²

The largest cold drop, 1.375 V, is 1.37 times the 1.003 V drop at tt, 27 C.
The floor at the 27 C drop would be 44.2 um².

Against the former sizing, refined at 17:59 UTC the same day with the density
error (W 50 um over both sides, 76 um loads, a 1.4 V common mode), the gain
margin grew from 0.146 dB to 0.250 dB and the RF pair's from 0.021 V to
0.063 V. The switch's margin grew from 0.040 V to 0.095 V. The THD rose from
1.152 % to 1.424 %, which leaves 0.076 % of the 1.5 % budget, and the load
area fell from 216.6 um² to 208.05 um² a load. The wider pair carries the
same current at a lower density, so its saturation voltage is lower and its
gm higher, and the loads can be shorter for the same gain.

The tables call the cold switch headroom unmet for this sizing (a margin of
-0.201 V at -40 C with the high resistor, where they put the trough at about
0.80 V to 0.83 V), while the transient puts the trough at 0.93 V to 0.99 V
and the switch 0.095 V clear of saturation at its tightest. The prediction
takes the full predicted IF swing off the drop, and that swing is the 0.4 dB
to 1.9 dB too high that the ratios above show. ``--refine`` therefore decides
by the simulated figures and prints the table-based targets only as the
prediction. Its exit status follows the simulated targets and the comparison.

The RF pair and the tail mirror of the chosen sizing, from the same run:

.. list-table:: RF pair and tail mirror, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, 19:41 to 19:43 UTC
   :header-rows: 1

   * - Point (3.0 V)
     - RF pair VDS / saturation (V)
     - Margin over saturation + 0.1 V (V)
     - Margin, LO edges included (V)
     - Tail (V)
     - Tail current (uA)
     - Tail over 10 × 4 uA
   * - tt, -40 C, high
     - 0.325 / 0.130
     - +0.095
     - -0.004
     - 0.293
     - 38.34
     - 9.584
   * - ss, -40 C, high
     - 0.305 / 0.131
     - +0.074
     - -0.023
     - 0.267
     - 38.04
     - 9.510
   * - ff, -40 C, high
     - 0.345 / 0.128
     - +0.117
     - +0.016
     - 0.320
     - 38.58
     - 9.644
   * - sf, -40 C, high
     - 0.355 / 0.129
     - +0.126
     - +0.021
     - 0.351
     - 38.77
     - 9.691
   * - fs, -40 C, high
     - 0.293 / 0.130
     - +0.063
     - -0.029
     - 0.237
     - 37.66
     - 9.415
   * - tt, 125 C, low
     - 0.373 / 0.197
     - +0.076
     - -0.026
     - 0.422
     - 39.03
     - 9.757
   * - ss, 125 C, low
     - 0.350 / 0.200
     - +0.050
     - -0.048
     - 0.395
     - 38.84
     - 9.710
   * - ff, 125 C, low
     - 0.397 / 0.195
     - +0.102
     - -0.003
     - 0.449
     - 39.19
     - 9.798
   * - sf, 125 C, low
     - 0.407 / 0.196
     - +0.111
     - +0.002
     - 0.480
     - 39.33
     - 9.831
   * - fs, 125 C, low
     - 0.340 / 0.200
     - +0.040
     - -0.054
     - 0.364
     - 38.63
     - 9.658

The tail is the operating point's. Over the IF period it dips at most 1 mV
below it. Away from the LO edges the RF pair keeps its margin at every cold
point, and the least is +0.063 V at fs. At 125 C, where the target does not
apply, the least margin is +0.040 V at fs. With the LO edges included the
margin falls to -0.054 V at fs, 125 C, and the RF pair is then still 0.046 V
over its saturation voltage.

The tail mirror reads 9.415 at fs, -40 C, the lowest tail (0.237 V), and
9.510 to 9.691 at the other cold corners, against the mirror bench's 9.51 to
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
   * - ``cesprim schematic`` and ``cesprim netlist``, then both with
       ``--check``, 19:44 and 19:49 UTC
     - The schematic, its symbol and the five testbenches retyped from
       ``data/sizing/mixer.toml``, and both checks passed
   * - ``signoff run signoff/gilbert_mixer.toml``, 19:44 to 19:46 UTC
     - Every binding row met on the schematic at all 30 points (verdict
       OPEN, because the rows wait for the layout): least gain 16.32 dB (fs,
       125 C, 3.0 V), greatest THD 1.749 % (ff, -40 C, 3.6 V), active current
       41.58 uA to 43.31 uA, off current at most 5.64 nA, start-up at most
       0.4015 us, reference 4.0000 uA to 4.0009 uA, offset -12.99 mV to
       +12.54 mV (mean ±3 sigma of 30 fixed-seed samples at tt); the
       stretch row's input noise 16.37 to 16.41 nV/√Hz at the five process
       corners at 27 C and 3.3 V, where it is run, not at the 30 points
       (Gilbert-cell mixer, Results on the schematic)
   * - ``cesprim size mixer --against build/signoff/gilbert_mixer/spec/values.csv``,
       19:47 UTC
     - The prediction reads high by a ratio of 1.072 to 1.239 (fs, -40 C,
       3.0 V), within the factor of 2 at all 30 points
   * - ``cesprim check tempco build/xschem/gilbert_mixer.spice``, 19:47 to
       19:49 UTC
     - Passes at its 20 points, least gain 13.12 dB (fs, 125 C, 3.0 V, low
       resistor), greatest THD 1.630 % (ff, -40 C, 3.6 V, high resistor), in
       94 s with two runs at once
   * - ``cesprim review offset-hand``, 19:48 UTC
     - Hand 3 sigma 13.76 mV at the 1.008 V drop against ``signoff``'s
       12.76 mV, a ratio of 1.078
   * - ``cesprim review offset-cold``, 19:47 to 19:51 UTC
     - Offset at tt, -40 C, 3.0 V with the high resistor corner, the loads'
       coefficient applied, over 100 fixed-seed samples (seeds 1 to 100):
       mean -0.13 mV, sigma 6.20 mV, mean ±3 sigma -18.74 mV to +18.49 mV,
       a recorded figure and not a gate

The former sizing's runs of 18:09 to 18:19 UTC the same day read a least gain
of 16.21 dB, a greatest THD of 1.463 %, an offset of -13.27 mV to +12.82 mV,
the temperature check's 13.03 dB and 1.356 %, and an offset at the cold end
of -19.09 mV to +18.83 mV.

The temperature check's cold points at 3.0 V with the high resistor read
1.526 % to 1.584 % THD, over the refinement's 1.5 % target, while the
refinement read 1.341 % to 1.424 % at the same points. The refinement's
transient draws each finger without its diffusion areas (``ad``, ``as``,
``pd``, ``ps``), which the schematic's instances carry. With those areas
added to a copy of the refinement's netlist of ff, -40 C, 3.0 V, high
resistor, ngspice read 1.490 % at 19:51 UTC, against 1.424 % without them, so
the areas account for about 0.07 % of the 0.16 % between the two. The
specification's limit is 3 %, which every point meets, and the 1.5 % target
is the sizing's own margin under it.
