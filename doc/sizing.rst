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

.. list-table:: Sizes from ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026, which prints the table-based choice before it refines it
   :header-rows: 1

   * - Device
     - Starting sizing
     - Follow-up point
     - Table-based choice
     - Refined
   * - RF pair M1, M2
     - W 20 um, L 1 um, 4 fingers each
     - W 40 um
     - W 50 um, L 1 um, 10 fingers of 5 um each
     - as the table-based choice
   * - Switches M3 to M6
     - W 4 um, L 0.5 um
     - W 8 um
     - W 16 um, L 0.5 um
     - as the table-based choice
   * - Loads R1, R2
     - about 44 kOhm
     - 36 um, about 53 kOhm
     - 30 um, 44.4 kOhm (37.7 and 51.0 kOhm at the low and high corners)
     - 37 um, 54.7 kOhm (46.5 and 62.9 kOhm at the low and high corners)
   * - Tail mirror
     - 1:10 of 4 um by 2 um units from 4 uA
     - the same
     - the same
     - the same
   * - LO levels
     - 1.4 V and 2.2 V
     - 0.9 V and 1.7 V
     - 0.9 V and 1.7 V
     - 0.94 V and 1.74 V
   * - RF common mode
     - 1.3 V
     - 1.1 V
     - 1.4 V
     - 1.4 V

The load values are those of one load at 25 C. The starting sizing is the
block's first sizing, checked on the schematic before the sizing code
existed, and its gain falls under 12 dB at 125 C with the low resistor once
the loads' coefficient is applied (Design review, R7). The refined sizes
replace it. They differ from the table-based choice
only in the load length and the LO levels, which the refinement sets by
simulation (see Refining by simulation below). The refinement writes them to
``data/sizing/mixer.toml``, and ``cesprim schematic`` types the mixer's
schematic, symbol and testbenches from that file.

.. list-table:: Predictions of the table-based choice at 3.0 V with the resistor corners, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026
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
resistor points, 43.2 uA of active current with the reference, and 42.3 um2
per load against a floor of 32.0 um2 at the chosen drop. At -40 C, 3.0 V with
the high resistor the smallest margins are 0.08 V across the conducting switch
over its saturation voltage, 0.06 V across the RF pair over its saturation
voltage plus 0.1 V, and 0.10 V on the tail, so no device leaves saturation
there in the prediction. At some ss and fs points the RF pair's VDS falls to
0.26 V, under the tables' lowest 0.3 V, and its gm is then read at 0.3 V,
which the sizing prints as a note.

Prediction against simulation
-----------------------------

``cesprim size mixer --simulate`` writes a Gilbert-cell netlist of the chosen
sizes with the kit's devices and runs the transient with the testbenches'
drive. The gain is the differential IF at 1 MHz, taken by a Fourier over
exactly one IF period after 0.3 us on 20,000 points (the default 200 points
fold the 199 MHz product onto 1 MHz). ngspice leaves out the resistor's
temperature coefficient, so each load's length is scaled by the body's
coefficient at the run's temperature. A resistor corner at a process corner
other than tt is the kit's resistor parameter file included after the
process section. ``cesprim.sizing.compare`` holds the two within a factor of
2 in linear gain, and ``tests/test_sizing.py`` tests it.

.. list-table:: ``cesprim size mixer --simulate`` on 25 December 2026
   :header-rows: 1

   * - Point
     - Load (um)
     - Predicted (dB)
     - Simulated (dB)
     - Ratio
     - Simulated THD (%)
   * - tt, 27 C, 3.3 V, typical resistor
     - 29.85
     - 19.03
     - 16.69
     - 1.31
     - 0.86
   * - fs, 125 C, 3.0 V, low resistor, the worst predicted
     - 23.86
     - 13.33
     - 11.34
     - 1.26
     - 0.54
   * - tt, -40 C, 3.0 V, low resistor
     - 34.86
     - 21.08
     - 18.15
     - 1.40
     - 1.28
   * - tt, -40 C, 3.0 V, high resistor
     - 35.44
     - 23.85
     - 20.78
     - 1.42
     - 1.22
   * - tt, 125 C, 3.0 V, low resistor
     - 23.86
     - 13.40
     - 11.50
     - 1.24
     - 0.56
   * - tt, 125 C, 3.0 V, high resistor
     - 22.96
     - 15.69
     - 13.72
     - 1.25
     - 0.55

The last four rows are the crossing run at both temperature extremes with both
resistor corners. The prediction agrees with the simulation within the factor
of 2 at every point, but it reads 1.9 dB to 3.1 dB high everywhere. The
simulated tail sits at 0.38 V at tt, 27 C against a predicted 0.55 V, because
the tables hold the body at the source and the prediction leaves out the body
effect and the switches' share of the RF current. At 125 C with the low
resistor the simulation reads 11.3 dB to 11.5 dB, under the specification's
12 dB, so the table-based choice does not meet the gain target in simulation,
and ``--simulate`` exits non-zero and prints each such point as unmet.

Refining by simulation
~~~~~~~~~~~~~~~~~~~~~~

Because the prediction reads high, the table-based choice is only a starting
point. ``cesprim size mixer --refine`` (which implies ``--simulate``) checks
each candidate with the same schematic transient, one thread per ngspice run,
at most three runs at once, each point in its own folder under
``build/sizing/refine/``. With ``--write FILE`` it also writes the chosen
sizing to FILE as TOML, headed by the command and by whether every target was
met in simulation. A candidate is judged at these points, all at 3.0 V:

.. list-table::
   :header-rows: 1

   * - Points
     - Target
   * - The five process corners at 125 C, low resistor
     - Gain at least 13 dB, the gain budget, which leaves extraction a
       margin over the specification's 12 dB (Gilbert-cell mixer, Budgets)
   * - The five process corners at -40 C, high resistor
     - THD at most 1.5 %, the conducting switch's VDS at the IF trough at
       least its saturation voltage, and the RF pair's VDS at least its
       saturation voltage plus 0.1 V, the headroom rule (Gilbert-cell mixer,
       Budgets)
   * - Every point run
     - Active current with the reference at most 50 uA, the larger of the
       operating point's and the transient's mean supply current (Gilbert-cell
       mixer, Budgets)
   * - tt, 27 C, 3.3 V, typical resistor
     - Load w·l at least 34 um² scaled by the square of the simulated drop over
       0.88 V, the offset budget (Gilbert-cell mixer, Budgets)

The switch headroom is read from the transient, not from the tables. ngspice
writes the IF nodes, the switch sources, the LO and each switch's vdsat, gm
and ID after the settling time. At the lowest sample of each IF output, the
switch whose LO gate is high conducts into it, and its VDS is the IF there
minus its source at the same instant. Its saturation voltage is the larger of
the model's vdsat and 2·ID/gm, the measure the prediction uses. The tighter
of the two IF outputs counts.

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
up to the 0.5 um grid and at least one step longer, and never past the length
at which the area floor would fail. When the gain is met but the cold points
are not, it tries one step shorter. Only if the length alone fails does it
move the LO levels (both by the same step, so the swing stays 0.8 V) and the
RF common mode, in the steps -0.1 V LO, then -0.1 V on both, then -0.1 V
common mode, and so on. A candidate that misses only the RF pair's margin
moves the bias straight away, because the load length does not set the RF
pair's VDS.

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
short of gain costs six runs and a full one eleven. The search stops at
60 runs and never starts a batch that would pass them. A failed run, or one
whose output cannot be read, leaves its figures missing, and a missing figure
is unmet. It keeps the first candidate that meets every target, or else the
one with the largest smallest margin, and exits non-zero when a target is
unmet or the comparison fails.

.. list-table:: Candidates of ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026
   :header-rows: 1

   * - Load, LO levels, RF common mode
     - Runs
     - Least gain at 125 C, low resistor
     - Most THD at -40 C, high resistor
     - Switch VDS over saturation at -40 C
     - RF pair VDS over saturation + 0.1 V at -40 C
     - Result
   * - 30 um, 0.9 V and 1.7 V, 1.4 V, the table-based choice
     - 6
     - 11.34 dB
     - not run
     - not run
     - not run
     - gain short
   * - 36.5 um, 0.9 V and 1.7 V, 1.4 V
     - 6
     - 12.98 dB
     - not run
     - not run
     - not run
     - gain short by 0.02 dB
   * - 37 um, 0.9 V and 1.7 V, 1.4 V
     - 11
     - 13.10 dB
     - 1.137 %
     - +0.069 V
     - -0.012 V
     - RF pair alone short, LO balanced next
   * - 37 um, 0.94 V and 1.74 V, 1.4 V
     - 11
     - 13.16 dB
     - 1.120 %
     - +0.034 V
     - +0.021 V
     - every target met, chosen

The run was made on 25 December 2026 from 09:10 to 09:14 UTC. It tried these four
candidates in 34 of its 60 runs and took 3 min 21 s. The first three only
lengthen the loads of the table-based choice. At 37 um the gain is met and
only the RF pair is short, so the balancing move raises both LO levels by
0.04 V, half of the 0.081 V between the two margins on the 0.01 V grid. In
the fourth candidate the switch's margin fell by 0.035 V, the RF pair's rose
by 0.033 V and the least gain rose by 0.06 dB. That candidate meets every
target, so the search stops there and writes it to
``data/sizing/mixer.toml``. Its sizes are the refined column of the sizes
table under Mixer sizing.

The earlier refinement of the same day, made without the balancing move,
stopped at 57 of its 60 runs with no candidate meeting every target. Its best
candidate was the same 37 um sizing with the LO at 0.9 V and 1.7 V, with the
RF pair 0.012 V short at fs, -40 C. Its fixed steps lowered the LO, which
takes the RF pair's VDS down with it, and none of them met the RF pair's
target.

.. list-table:: The chosen sizing, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026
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
     - 15.22
     - 13.32
     - 1.246
     - 0.552
     - 0.453
     - 2.037
     - 1.225 / 0.163
     - 43.15
   * - ss, 125 C, low
     - 15.16
     - 13.19
     - 1.254
     - 0.532
     - 0.425
     - 2.044
     - 1.280 / 0.165
     - 42.99
   * - ff, 125 C, low
     - 15.28
     - 13.43
     - 1.237
     - 0.572
     - 0.481
     - 2.032
     - 1.169 / 0.162
     - 43.30
   * - sf, 125 C, low
     - 15.31
     - 13.44
     - 1.239
     - 0.565
     - 0.513
     - 2.029
     - 1.126 / 0.162
     - 43.42
   * - fs, 125 C, low
     - 15.15
     - 13.16
     - 1.257
     - 0.535
     - 0.393
     - 2.048
     - 1.326 / 0.164
     - 42.81
   * - tt, -40 C, high
     - 25.67
     - 22.47
     - 1.446
     - 1.115
     - 0.327
     - 0.886
     - 0.251 / 0.107
     - 42.57
   * - ss, -40 C, high
     - 25.61
     - 22.38
     - 1.451
     - 1.087
     - 0.300
     - 0.903
     - 0.311 / 0.107
     - 42.33
   * - ff, -40 C, high
     - 25.67
     - 22.55
     - 1.432
     - 1.120
     - 0.354
     - 0.873
     - 0.193 / 0.107
     - 42.77
   * - sf, -40 C, high
     - 25.64
     - 22.56
     - 1.426
     - 1.052
     - 0.386
     - 0.868
     - 0.147 / 0.113
     - 42.93
   * - fs, -40 C, high
     - 25.57
     - 22.34
     - 1.451
     - 1.095
     - 0.268
     - 0.916
     - 0.367 / 0.105
     - 42.05

The nominal point (tt, 27 C, 3.3 V, typical resistor) simulated 18.46 dB
against 20.85 dB predicted (ratio 1.317) with a 1.055 V drop across each
load. The prediction agrees with the simulation within the factor of 2 at all
eleven points, at ratios of 1.237 to 1.451. Every target is met in
simulation:

.. list-table::
   :header-rows: 1

   * - Target
     - Simulated, worst point
     - Margin
   * - Gain at 125 C, 3.0 V, low resistor, at least 13 dB
     - 13.165 dB, fs
     - 0.165 dB
   * - THD at -40 C, 3.0 V, high resistor, at most 1.5 %
     - 1.120 %, ff
     - 0.380 %
   * - Conducting switch's VDS over its saturation voltage at -40 C
     - 0.147 V against 0.113 V, sf
     - 0.034 V
   * - RF pair's VDS over its saturation voltage plus 0.1 V at -40 C, away
       from the LO edges, at least 0 V
     - 0.264 V against 0.143 V, fs
     - 0.021 V
   * - Active current with the reference, at most 50 uA
     - 43.423 uA, sf at 125 C
     - 6.577 uA
   * - Load area over the offset floor
     - 52.2 um² against 48.8 um² at the 1.055 V drop
     - 3.337 um²

The gain margin is small. At the table-based LO levels, 36.5 um fell
0.02 dB short, so the 0.5 um grid puts the load one step over the edge, and
the balancing move added 0.06 dB. The margin left is what extraction and
layout may take before the 13 dB gain budget is used up. The
length cannot grow far either, because the area floor rises with the square
of the drop. At the simulated drop per length the floor allows about 39.5 um.

The tables still call the cold switch headroom unmet for this sizing (a
margin of -0.413 V at -40 C with the high resistor, where they put the trough
at about 0.61 V), while the transient puts the trough at 0.87 V to 0.92 V and
the switch 0.034 V clear of saturation at its tightest. The prediction takes
the full predicted IF swing off the drop, and that swing is the 1.85 dB to
3.23 dB too high that the ratios above show. ``--refine`` therefore decides
by the simulated figures and prints the table-based targets only as the
prediction. Its exit status follows the simulated targets and the comparison.

The RF pair and the tail mirror of the chosen sizing, from the same run:

.. list-table:: RF pair and tail mirror, ``cesprim size mixer --refine --write data/sizing/mixer.toml`` on 25 December 2026
   :header-rows: 1

   * - Point (3.0 V)
     - RF pair VDS / saturation (V)
     - Margin over saturation + 0.1 V (V)
     - Margin, LO edges included (V)
     - Tail (V)
     - Tail current (uA)
     - Tail over 10 × 4 uA
   * - tt, -40 C, high
     - 0.292 / 0.142
     - +0.049
     - -0.046
     - 0.327
     - 38.57
     - 9.642
   * - ss, -40 C, high
     - 0.275 / 0.144
     - +0.031
     - -0.063
     - 0.300
     - 38.33
     - 9.582
   * - ff, -40 C, high
     - 0.309 / 0.140
     - +0.069
     - -0.028
     - 0.354
     - 38.77
     - 9.692
   * - sf, -40 C, high
     - 0.318 / 0.141
     - +0.076
     - -0.023
     - 0.386
     - 38.93
     - 9.732
   * - fs, -40 C, high
     - 0.264 / 0.143
     - +0.021
     - -0.070
     - 0.268
     - 38.05
     - 9.511
   * - tt, 125 C, low
     - 0.345 / 0.214
     - +0.031
     - -0.071
     - 0.453
     - 39.16
     - 9.789
   * - ss, 125 C, low
     - 0.324 / 0.217
     - +0.007
     - -0.091
     - 0.425
     - 38.99
     - 9.748
   * - ff, 125 C, low
     - 0.366 / 0.210
     - +0.055
     - -0.049
     - 0.481
     - 39.30
     - 9.826
   * - sf, 125 C, low
     - 0.375 / 0.211
     - +0.064
     - -0.044
     - 0.513
     - 39.42
     - 9.856
   * - fs, 125 C, low
     - 0.314 / 0.216
     - -0.003
     - -0.097
     - 0.393
     - 38.82
     - 9.704

The tail is the operating point's. Over the IF period it dips at most 2 mV
below it. Away from the LO edges the RF pair keeps its margin at every cold
point, and the least is +0.021 V at fs, where the prediction gives 0.095 V.
The prediction takes the saturation voltage at the quiescent current,
0.096 V at fs, while at the RF peak the transient reads 0.143 V. At 125 C,
where the target does not apply, the margin reads -0.003 V at fs, because
the saturation voltage rises with temperature. With the LO edges included no
point keeps the margin. The least of them, -0.097 V at fs, 125 C, still
leaves the RF pair 0.003 V over its saturation voltage.

The tail mirror reads 9.511 at fs, -40 C, the lowest tail (0.268 V), and
9.582 to 9.732 at the other cold corners, against the mirror bench's 9.51 to
9.56 at a 0.3 V tail (Primitives, Tail mirror).

The refinement simulates only the eleven points above. The mixer's sign-off
configuration runs the schematic typed from ``data/sizing/mixer.toml`` at
all 30 points of the specification (the five corners at -40, 27 and 125 C,
each at 3.0 V and 3.6 V), and every row it measures there is met
(Gilbert-cell mixer, Results on the schematic). Those points keep the loads
at the typical resistor, and ngspice ignores the kit's temperature
coefficient of the load resistor, so the resistor corners with the
coefficient applied are simulated by the refinement and by the temperature
check of the mixer document. Extraction is not yet checked, because it
comes with the layout.
