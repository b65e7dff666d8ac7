Primitives
==========

cesprim draws each primitive as a plain function of its parameters. The
function checks the parameters against the kit's rules and the device model's
range, draws the layout with ``klayout.db`` and writes the SPICE subcircuit
from the same parameters. You get three files for each cell.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``NAME.gds``
     - The layout, one cell, with every pin labelled on metal in the top cell
   * - ``NAME.spice``
     - The subcircuit, written from the parameters and never extracted
   * - ``NAME.pins.json``
     - The parameters, and each pin's name, direction, net class and shapes in um

A cell name encodes its parameters, with ``p`` for a decimal point, so
``pair_cc2_n_w5_l1_f4`` is the two-row common-centroid NMOS pair with 5 um
fingers, 1 um long, four fingers a side. Sizes are in um and must lie on the
5 nm grid. A size under a rule, off the grid or outside the model's range
raises ``ValueError`` with the rule's or the parameter's name, and nothing is
written.

Every MOS cell sits inside its own guard ring tied to its bulk pin, a p+
ring in the substrate for ``nfet_g5v0d10v5`` and an n+ ring in an n-well for
``pfet_g5v0d10v5``, and the whole cell is covered by the thick-oxide marker
(``hvi``). The diffusion is covered by its implant (``nsdm`` or ``psdm``)
and, for ``nfet_g5v0d10v5``, by the N tip implant (``hvntm``, 125/20) that the device model assumes. The tip implant is
derived from the diffusion as Magic derives it when it writes GDS: grown by
0.185 um (hvntm.3), with gaps under 0.7 um bridged (hvntm.2), and the ring is
placed so that it stays 0.185 um off the p+ tap (hvntm.6a). The layers of
each cell are those that the kit's own KLayout generator draws for the device
in a guard ring, with vias and metal 2 added for the tracks. The rules that
the generators use are held once in ``cesprim/tech.py`` under the kit's own
rule names.

Thick-oxide transistor
----------------------

``cesprim.devices.mos.mos`` draws a multi-finger ``nfet_g5v0d10v5`` or
``pfet_g5v0d10v5`` with one drawing function, the differences between the two
held as data in ``cesprim/tech.py``. The fingers stand on one diffusion island and share their sources and drains.
Each source and drain has a column of contacts on li1 and a metal 1 strip.
The strips land by via on two metal 2 tracks that run over the row, one for
the drains and one for the sources. The gates are joined above the row by a
poly strap with a contact on every finger, on li1 and metal 1. A single
finger's gate pad is widened to 0.37 um so that its metal 1 holds the
0.083 um2 of m1.6. The cell name is ``nfet5_wW_lL_fF`` or ``pfet5_wW_lL_fF``.

The tracks are placed from one origin, snapped to the grid once, and stepped
in whole pitches of 0.39 um. The row's centre lies halfway between two grid
points when W is an odd multiple of 5 nm, and tracks snapped one by one there
once rounded in opposite directions and stood 0.385 um or 0.395 um apart,
which broke m2.2. The dummy tie strips of the pair and the mirror are drawn
the same way, one edge snapped and the strip 0.17 um (li.1) wide from it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``device``
     - Device type
     - ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
   * - ``w``
     - Finger width
     - 0.42 um (difftap.2) to 100 um
   * - ``l``
     - Gate length
     - 0.5 um (hvpoly.13 and the model) to 20 um
   * - ``fingers``
     - Number of fingers
     - 1 or more

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Class
   * - ``d``
     - metal 2 track
     - signal
   * - ``g``
     - metal 1 over the gate strap
     - signal
   * - ``s``
     - metal 2 track
     - signal
   * - ``b``
     - metal 1 ring
     - supply

Differential pair
-----------------

``cesprim.primitives.pair.pair`` draws the pair in the style that you name.

.. list-table::
   :header-rows: 1

   * - Style
     - Rows
     - Pattern of active fingers
     - Centroids of A and B
   * - ``cc2``
     - two
     - ABBA in the upper row over BAAB in the lower row
     - common in x and in y
   * - ``cc1``
     - one
     - ABBA repeated
     - common
   * - ``id``
     - one
     - AABB repeated, interdigitated units of two fingers
     - two finger pitches apart in x

Every style needs an even number of fingers per side. In ``cc2`` half of
each side's fingers sit in each row, in ``cc1`` an odd count has no common
centroid in one row, and in ``id`` the two fingers of a unit share their
drain. An odd count raises ``ValueError`` naming the style and the count.
Two rows of five a side (ABABA over BABAB) would hold three A and two B in one
row, so their centroids would stand a fifth of the row pitch apart in y, and
the centroid check's two-axis test fails that pattern. The mixer's RF pair is
``pair_cc2_n_w7p5_l1_f4``, four fingers of 7.5 um a side. The other two
styles are drawn at an earlier size of the RF pair (5 um fingers) in the
grid. ``tools/offset_styles`` draws all three at the size of the RF pair in
``benches/pair_offset.sp``, now 7.5 um, to compare their matching (see RF
pair offset below).

The fingers of a row share their diffusion, and their sources and drains
alternate. Every drain serves the fingers of one side only, so in the common
centroid styles the drains fall on the even slots, counted from the row's
left end, and in ``id`` on the odd ones. The sources are all the common
source.

In ``cc2`` the source strips run on metal 1 through both rows and are joined
by a metal 2 track between the rows. Each row carries a metal 2 track for
each drain, and the tracks of the two rows are joined by metal 2 columns at
the left (``d1``) and right (``d2``) ends. In the one-row styles three metal
2 tracks run over the row, ``d1`` on top, ``s`` in the middle and ``d2``
below, and the drain tracks run out to their columns at the two ends.

Each side is strapped once in each row, side A's gates in a poly strap
above the row and side B's in a strap below it. In ``cc2`` the two inner
straps share the band between the rows, 0.64 um apart, which the nitride
poly cut spacing (npc.2) sets, so each side has one strap beside the ring
and one between the rows, over the same fingers' positions.
Each strap has a contact on every finger and runs on li1 to a metal 1 column
at one end of the pair, ``g1`` at the left and ``g2`` at the right. The two
columns have the same length and sit at the same distance from the outer
dummies. In the RF pair the layout is the same under a half turn with A and B
exchanged, so both sides see the same wiring.

The active fingers stand at the bare device's pitch, with an inner source or
drain of 0.28 um, and the wider gap is kept only beside the dummies. In
``pair_cc2_n_w5_l1_f4`` each side's drain diffusion is 4.05 um2 and the common source 5.6 um2,
against 6.8 um2 and 16.6 um2 when every slot had the dummies' width. The two
outer drains of each row are end slots, which is why a side holds more drain
than the 2.8 um2 of the bare four-finger device.

.. list-table:: Extracted RF pair ``pair_cc2_n_w5_l1_f4``, before and after the strap change
   :header-rows: 1

   * - Figure
     - Side A straps outside both rows
     - One strap a side in each row
   * - Gate wiring capacitance g1, g2 (fF)
     - 8.77, 7.18
     - 8.42, 8.42
   * - Gate resistance, port to fingers, g1, g2 (ohm)
     - 236, 354
     - 222, 222
   * - Gate capacitance ``cg1_ff``, ``cg2_ff`` at tt (fF)
     - 59.57, 57.98
     - 59.24, 59.24
   * - Gate imbalance at tt, ss_cold, ff_hot (%)
     - 2.70, 2.70, 2.71
     - 0.0001, 0.0001, 0.0001
   * - Drain capacitance ``cd1_ff``, ``cd2_ff`` at tt (fF)
     - 18.91, 19.17
     - 17.06, 17.07
   * - Drain imbalance at tt, ss_cold, ff_hot (%)
     - 1.37, 1.61, 1.14
     - 0.037, 0.045, 0.029
   * - Drain diffusion of each side, common source (um2)
     - 6.8, 16.6
     - 4.05, 5.6
   * - Area with the ring (um2)
     - 184.6
     - 169.3

This cell was the RF pair before the sizing moved to an even finger count.
The capacitances and imbalances are the bench ``pair_cap`` of ``signoff run
signoff/primitives.toml`` on 25 December 2026, the left column on the layout
of commit dca2d6f and the right one in the ``.ci/run`` of 06:10 UTC. The wiring
capacitance is the sum of the extracted capacitors on each net, the gate
resistance is the resistance of the extracted wiring from the pin to the four
gate terminals joined, and the diffusion is the sum of the extracted devices'
``ad`` and ``as``, all read from ``signoff extract`` on the same day.

Each end of each row has one dummy finger on its own diffusion island, so
that the outer fingers see poly beside them as the inner ones do. The gap
between a dummy's island and the active island is the thick-oxide diffusion
spacing (hvdifftap.15a, 0.30 um). Each dummy's gate is contacted beside the
strap that leaves the row on the far side, so no tie crosses a gate strap,
and gate, source and drain of every dummy are tied on li1 to the ring, so LVS
drops them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``style``
     - Matching style
     - ``cc2``, ``cc1`` or ``id``
   * - ``device``
     - Device type
     - ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
   * - ``w``
     - Finger width
     - 0.42 um to 100 um
   * - ``l``
     - Gate length
     - 0.5 um to 20 um
   * - ``fingers``
     - Fingers per side
     - even, 2 or more

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Class
   * - ``d1``, ``d2``
     - metal 2 columns
     - signal
   * - ``g1``, ``g2``
     - metal 1 columns
     - signal
   * - ``s``
     - metal 2 track between the rows (``cc2``) or over the row
     - signal
   * - ``b``
     - metal 1 ring
     - supply

Switching quad
--------------

``cesprim.primitives.quad.quad`` draws the mixer's four switches M3 to M6 in
one common-centroid cell, in which each pair of switches shares its source.

.. list-table::
   :header-rows: 1

   * - Switch
     - Gate
     - Source
     - Drain
   * - M3
     - ``lop``
     - ``sp``
     - ``ifp``
   * - M4
     - ``lon``
     - ``sp``
     - ``ifn``
   * - M5
     - ``lon``
     - ``sn``
     - ``ifp``
   * - M6
     - ``lop``
     - ``sn``
     - ``ifn``

The upper row holds M3 and M4 in the order M3 M4 M4 M3 on one diffusion with
``sp`` as the common source, and the lower row holds M5 M6 M6 M5 on ``sn``.
Each switch therefore has an even number of fingers, half of them on each
side of its partner, and the builder refuses an odd count. A dummy finger of
the active size stands at each end of each row, tied to the ring, and the
cell has its own p+ substrate ring. The rows are drawn by the differential
pair's code, so the straps, tracks and dummies follow the same rules as the
pair's ``cc2`` rows. The lower row is the upper one with the sides
exchanged, so a half turn maps ``lop``'s fingers, strap and metal 1 column
onto ``lon``'s, and ``sp`` onto ``sn``. The two LO nets are then mirror
images, which is what the mixer's LO balance asks for.

The cell name is ``quad_n_wW_lL_fF`` for fingers of width W and length L and
F fingers a switch. The mixer's switches are 16 um wide at 0.5 um, drawn as
two fingers of 8 um, so its quad is ``quad_n_w8_l0p5_f2``. The grid also
holds ``quad_n_w0p42_l0p5_f2`` and ``quad_n_w2_l1_f4``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Class
   * - ``lop``, ``lon``
     - metal 1 columns
     - signal
   * - ``sp``, ``sn``
     - metal 2 tracks between the rows
     - signal
   * - ``ifp``, ``ifn``
     - metal 2 columns
     - signal
   * - ``b``
     - metal 1 ring
     - supply

``cesprim check centroid`` judges the quad from its layout alone. It finds
each gate finger's net from the ``lop`` and ``lon`` labels and its switch from
the source label (``sp`` or ``sn``) of the diffusion beside it. It then
compares the fingers, gate area and centroid of ``lop`` against ``lon``, of
M3 against M4 and of M5 against M6, and requires the centroids of each pair
to coincide exactly. One finger moved by a grid step shifts a switch's
centroid by only 2.5 nm, so a one-step limit would pass it. Its tests fail a
finger shifted by one grid step, one finger more on either side of each
pair, and a missing ``lop``, ``lon``, ``sp`` or ``sn`` label.

The bench ``benches/quad_cap.sp`` measures the capacitance into ``lop`` and
into ``lon`` of the extracted quad with the RF pair's method. Both gates
stand at 1.33 V, the middle of the mixer's LO swing, so every switch carries
half of its source's 20 uA, and the drains stand 1.1 V under the supply. One
gate at a time is driven by a 1 V AC source in series with it at 10 MHz, with
every other pin at AC ground. The row ``quad_gate_imbalance`` holds the
difference to at most 2 % of the mean, as for the RF pair.

.. list-table:: LO gate capacitance of ``quad_n_w8_l0p5_f2``, extracted
   :header-rows: 1

   * - Corner
     - ``clop_ff``, ``clon_ff``
     - Imbalance (%)
   * - tt, 27 C, 3.3 V
     - 53.32, 53.32
     - 0.0053
   * - ss, -40 C, 3.0 V
     - 53.35, 53.35
     - 0.0062
   * - ff, 125 C, 3.6 V
     - 52.92, 52.92
     - 0.0046

These figures are the row ``quad_gate_imbalance`` of ``signoff run signoff/primitives.toml`` on 25 December 2026 at 18:43 UTC. For a hand check, four fingers of
8 um by 0.5 um give a W·L·Cox of 47.6 fF and an overlap of 17.6 fF, so
49.4 fF in saturation. The extracted 53.3 fF at tt is 1.08 times that and the
schematic's 44.9 fF 0.91 times, within the factor of 2 that
``tests/test_quad_cap.py`` holds on the schematic.

The same arrangement leaves the drains unbalanced. Both rows put the ``ifp``
switch on the outer fingers, so ``ifp`` holds the four end drains and
``ifn`` the two shared inner ones. On the extracted quad at tt the drain
capacitance read 29.09 fF on ``ifp`` against 20.48 fF on ``ifn``, 34.7 %.
The other lower row, M6 M5 M5 M6, balances the drains (24.80 fF each) but
reads 1.21 % of gate imbalance, because ``lop`` then takes the outer fingers
of both rows. The LO balance is the row that is judged, so the cell keeps the
first order. The 8.6 fF difference is 1.7 % of each IF output's 0.5 pF load,
and the mixer's layout measures the IF nets' balance on the whole block.
Both figures come from ``signoff run`` on the three quad cells on
25 December 2026, once with each order.

Current mirror
--------------

``cesprim.primitives.mirror.mirror`` draws a 1:N current mirror of equal
units, one finger each, for either device type. The reference unit stands in
the middle of the N output units, so the centroids of reference and outputs
coincide for an even N and lie under one unit apart for an odd N. A drain
may serve only one net, so the reference stands on its own diffusion island
and each run of outputs on another, the outputs right of the reference drawn
as a mirror image of those left of it. The islands and the dummy at each end
stand the thick-oxide diffusion spacing apart, as in the pair.

Every gate is joined by one poly strap above the row, contacted on li1 and
metal 1, and the reference's drain strip runs up to the strap, so the strap
is the input ``in``. Two metal 2 tracks run over the row, one for the output
drains and one for the sources. The dummies' gates are contacted below the
row and tied with their diffusion to the ring. The cell name is
``mirror_n_wW_lL_rN`` or ``mirror_p_wW_lL_rN``, and the mixer's tail mirror is
``mirror_n_w4_l2_r10``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``device``
     - Device type
     - ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
   * - ``w``, ``l``
     - Unit width and length
     - as for the transistor
   * - ``ratio``
     - Output units N for one reference unit
     - a whole number, 1 or more

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Class
   * - ``in``
     - metal 1 over the gate strap, the reference's drain
     - bias
   * - ``out``
     - metal 2 track
     - signal
   * - ``s``
     - metal 2 track
     - signal
   * - ``b``
     - metal 1 ring
     - supply

A mirror with several output ratios, one ``out`` pin for each, is not drawn
yet and stands in ``signoff/pending``.

Resistor array
--------------

``cesprim.devices.resistor`` draws one ``res_xhigh_po`` unit of one of the
kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) and a body length, with the
layers that the kit's generators draw for it: the poly with its body marker
(``poly_res``, 66/13), ``urpm`` 0.2 um around the poly and at least 1.27 um
wide, ``npc``, ``psdm`` and, at each end, the slotted 0.19 um by 2.0 um
licons that the width allows, on li1 and metal 1. The heads follow Magic's
generator, because Magic's extraction sets the simulated length, and the
extracted length equals the drawn one. The shortest body is 0.51 um, since at
0.5 um the body between the terminals falls under the 0.35 um of P+ poly.1a.
``res_xhigh_po`` is not a thick-oxide device, and neither of the kit's
generators draws ``hvi`` over it, so the array has none.

``cesprim.primitives.resistors.resistor_array`` draws a row of equal units
for a number of resistors, each of a number of units in series or in
parallel, with a dummy unit at each end, inside a p+ substrate ring. The
units are interleaved in blocks that run through the resistors' letters
forward and back, ABBA for two resistors and ABCCBA for three, so that every
resistor's units lie at the same centroid. With two or more resistors the
count of units per resistor must therefore be even. The units are joined on
metal 1 tracks above and below the row, and a dummy's two ends are tied on
li1 to the ring, so LVS drops it. The cell name is ``res_wW_lL_sU_nN`` in
series or ``res_wW_lL_pU_nN`` in parallel, for U units per resistor and N
resistors. The mixer's loads are ``res_w2p85_l36p5_s2_n2``: two resistors of
two 2.85 um by 36.5 um units in series, 52.35 kOhm each by
``tools/hand_resistor`` (25 December 2026 at 19:49 UTC), which is the
sizing's 73 um load split in two. Each load has w·l of 2.85 um by 73 um,
208.05 um2, above the floor that the offset budget asks at the drop of the
cold end (Gilbert-cell mixer, Budgets, and Sizing). Two units a resistor is
the least count that ABBA allows. The earlier loads stay in the grid as
other sizes: ``res_w2p85_l38_s2_n2``, two 38 um units at 54.5 kOhm, the
sizing's 76 um load before ``cesprim size mixer --refine`` of 25 December
2026 (19:41 to 19:43 UTC), and ``res_w1p41_l14p86_s2_n2`` at 44.0 kOhm.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``w``
     - Unit width
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um (rpm.1b to rpm.1f)
   * - ``l``
     - Unit body length
     - 0.51 um or more
   * - ``units``
     - Units per resistor
     - a whole number, even for two or more resistors
   * - ``connection``
     - How a resistor's units are joined
     - ``series`` or ``parallel``
   * - ``resistors``
     - Number of resistors
     - 1 to 26

The pins are ``r1a`` and ``r1b``, ``r2a`` and ``r2b`` and so on, on metal 1,
and the ring's ``b``. ``cesprim check centroid`` traces each resistor from its
end labels through its bodies, takes the area-weighted centroid of its
bodies, and fails an array whose resistors' centroids lie more than one grid
step apart, or whose resistors have unequal unit counts or body area.

The bench ``benches/load_resistor.sp`` drives end a of each load resistor at
0.1 V with end b at 0 V through an ammeter, and prints each resistance and
their mismatch in percent. ``tools/hand_resistor`` reads the kit's sheet
resistance (2000 ohm per square), its head resistance, the width and length
offsets and the body and head mismatch slopes (4.64e-2 um and 6.3e-2 sqrt(um))
from the kit's combined model files.

.. list-table:: Mixer load resistor ``res_w2p85_l36p5_s2_n2`` at tt
   :header-rows: 1

   * - Figure
     - Hand
     - Schematic
     - Extracted
   * - Resistance of r1 (kOhm)
     - 52.349
     - 52.348
     - 52.375
   * - Mismatch sigma of r1 against r2, 30 samples (%)
     - 0.4536
     - 0.627
     - 0.5237

The extracted figures are the rows ``load_resistance`` and ``load_mismatch``
of ``signoff run signoff/primitives.toml`` on 25 December 2026 at 19:44 UTC,
measured on the netlist that the run extracts from the layout. The hand
figures and the schematic resistance come from ``tools/hand_resistor`` at
19:49 UTC that day, and the schematic sigma from ``signoff sim
signoff/primitives.toml load_resistor --schematic`` at 19:50 UTC. The row
``load_resistance`` holds the extracted resistance at tt between 46.32 kOhm
and 60.20 kOhm. The maximum is 1.15 times the hand figure, and the minimum,
11.5 % under it, is the bound of the former 76 um load, kept because a bound
is only tightened. The row ``load_mismatch`` holds the 30-sample sigma under
0.666 %, the former load's bound of 1.5 times its hand figure, which is 1.47
times this load's hand figure. The extracted sigma is 1.15 times the hand
figure and the schematic's 1.38 times. Over 300 samples (``signoff sim
signoff/primitives.toml load_resistor --samples 300``, with and without
``--schematic``, at 19:50 and 19:51 UTC that day) the extracted netlist read
0.467 % and the schematic 0.473 %, 1.03 and 1.04 times the hand figure, so the
30-sample schematic figure comes from the fixed draw, as it did for the
earlier loads. In ngspice the kit's ``res_xhigh_po`` ignores its temperature
coefficients, so the cold and hot corners would only repeat the 27 C
resistance, where the real load is about 1.17 and 0.78 times it. The
resistance row is therefore judged at tt alone, and the mixer's own
temperature check carries the load's temperature (Gilbert-cell mixer, Loads
and temperature).

The load bench at tt and 27 C reads 52.3483 kOhm for each resistor on the
cell's written subcircuit (``signoff sim signoff/primitives.toml load_resistor
--schematic``, 25 December 2026 at 19:50 UTC) and 52.3746 kOhm and 52.3678
kOhm on the netlist that ``signoff`` extracts (the ``signoff`` run of 19:44
UTC), 0.050 % and 0.037 % more. The layout plan expected Magic to add about
0.16 um to each extracted body, 0.44 % here. Magic extracts each body at its
drawn length of 36.5 um instead, because the heads follow Magic's own
generator, and the difference left is the metal and contact resistance of the
series links and the terminals.

Decoupling capacitor
--------------------

``cesprim.primitives.decap.decap`` draws an array of ``cap_mim_m3_1`` units
of W by L um in columns and rows. The units stand the capm spacing apart
(capm.2a, 0.84 um) and share one metal 3 bottom plate, which encloses them by
0.14 um (capm.3), and one metal 4 top plate, which reaches every unit through
its own via3 array. A via3 column right of the units brings the bottom plate
up to a metal 4 strip, which keeps the huge-metal spacing (m4.5b) from the top
plate. A MIM holds no diffusion and the kit's generators draw no ring around
it, so the array has none and can stand over metal 2 wiring. The cell name
is ``decap_wW_lL_cC_rR``, and the mixer's 1 pF bias decoupling capacitor is
``decap_w11_l11_c2_r2``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``w``, ``l``
     - Unit side
     - 1 um (capm.1) or more, at most 20 times the other side (capm.6)
   * - ``columns``, ``rows``
     - Units in x and in y
     - whole numbers, 1 or more

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Class
   * - ``top``
     - metal 4 top plate
     - signal
   * - ``bot``
     - metal 3 landing of the bottom plate
     - signal

The bench ``benches/decap.sp`` drives ``top`` with 1 V AC and holds ``bot``
at ground through a 0 V source, whose current over 2·π·f at 1 MHz is the
capacitance between the plates, ``c_pf``. The row ``bias_decap_capacitance``
holds it within 15 % of the hand figure on the extracted netlist.
``tools/hand_decap`` reads the kit's area and perimeter capacitance of
``cap_mim_m3_1`` (2.00 fF/um2 and 0.19 fF/um) and gives 250.4 fF for an
11 um unit, so 1.0014 pF for four.

.. list-table:: Capacitance of ``decap_w11_l11_c2_r2`` at tt
   :header-rows: 1

   * - Figure
     - C (pF)
     - Over the hand figure
   * - Hand, area and perimeter
     - 1.0014
     - 1.000
   * - Bench, schematic
     - 0.9946
     - 0.993
   * - Bench, extracted
     - 1.0417
     - 1.040

The extracted figure is the row of the ``.ci/run`` of 25 December 2026 at
07:50 UTC, and the schematic one comes from ``tools/hand_decap`` on the same
day. Magic's extraction adds 47 fF of metal 4 to metal 3 overlap between the
plates, most of it over the capm, where the capm stands between the two
metals. This is why the extracted figure lies 4 % above the model's. The row
is judged at the kit's typical capacitance only, since no corner of the
primitives' configuration sets ``cap``. With the kit's ``ll`` and ``hh``
sections, low and high resistance and capacitance, the bench on the written
subcircuit reads 0.870 pF and 1.128 pF (ngspice on 25 December 2026), so the
extracted figure at ``hh`` would lie near the row's maximum.

Guard ring
----------

``cesprim.primitives.ring.ring`` draws a closed tap ring around an inner box,
with contacts all round on li1 and metal 1. The ring is 0.41 um wide, which
is one licon with the tap's enclosure (licon.7) on each side. The substrate
ring (``kind = "substrate"``) is p+ tap under ``psdm``. The n-well ring
(``kind = "nwell"``) is n+ tap under ``nsdm`` in an n-well that encloses the
tap by 0.33 um (hvdifftap.19), and the thick-oxide marker takes the n-well's
outline, since it must cover the n-well whole. The cell name is
``ring_p_wW_hH`` or ``ring_n_wW_hH`` for an inner box of W by H um. The inner
box must be at least 0.27 um in each direction (difftap.3) and hold 0.14 um2
(m1.7, the smallest metal 1 hole).

The ring alone holds no device, and ``signoff``'s LVS refuses a schematic
without a device. For these cells the own check ``cesprim check ring-net GDS``
stands in. It passes when tap, li1 and metal 1 each form one closed ring,
licons and mcons join them and lie on the ring, and the only label is ``b``
on the metal 1 ring. The gap is listed in ``signoff/pending``.

Latch-up taps
-------------

Magic's latch-up rules, which ``signoff`` runs, ask every n+ diffusion to lie
within 15 um of the centre of a p+ tap contact (LU.2) and every p+ diffusion
within 15 um of an n+ tap contact in its n-well (LU.3). Magic grows the tap
contacts by that distance in square steps, so the distance is the larger of
the x and y distances. The ring alone reaches the whole row only while the
row is short. A one-row cell fails from a finger width near 28 um, and a
two-row pair near 14 um, where the inner edges of the rows lie far from the
ring.

A MOS cell is therefore drawn once with its ring alone, and the generator
then adds taps where the ring does not reach:

* The two rows of a ``cc2`` pair get a tap strip in the band between them,
  on li1, joined to the ring at both ends. The two inner gate straps move
  apart to 1.05 um so that the strip keeps poly.5, li.3 and licon.9 from
  them.
* A row that is still too tall gets tap columns, each 0.41 um wide with its
  contacts on li1 and metal 1, joined to the ring below the row on metal 1.
  A column stands in a slot between two gates, which then becomes the ends
  of two islands 0.37 um from the tap on each side (hvdifftap.15b), or in the
  gap beside a dummy. Columns are added one more at a time, spread along the
  row, and every column has its mirror image about the row's middle, so a
  pair keeps its common centroid and its two dummies stand alike.

The plan keeps 0.5 um of margin. The finished drawing is then checked
exactly: every diffusion must lie inside the tap contacts grown by the rule's
distance, and a cell that does not is refused with a ``ValueError`` that
names LU.2 or LU.3. With a column in every slot each diffusion lies beside a
tap, so no size in the builder's range has been refused.

.. list-table:: Cells that ``signoff``'s DRC once failed on LU.2 or LU.3, as now drawn (``tests/test_latchup.py``, 25 December 2026)
   :header-rows: 1

   * - Cell
     - Taps added
     - Farthest diffusion from a tap contact (um)
   * - ``nfet5_w28p5_l1_f40``
     - 1 column
     - 13.50
   * - ``nfet5_w39p36_l12p315_f9``
     - 4 columns
     - 13.30
   * - ``pfet5_w94p03_l15p015_f3``
     - 2 columns
     - 8.35
   * - ``pair_cc2_n_w14_l2_f10``
     - strip
     - 8.03
   * - ``pair_cc2_n_w16p71_l18p02_f10``
     - strip
     - 9.38
   * - ``pair_cc2_p_w95p745_l20_f8``
     - strip and 9 columns in each row
     - 11.02
   * - ``pair_cc1_n_w77p45_l4p005_f10``
     - 3 columns
     - 13.55
   * - ``pair_id_n_w76p17_l17p66_f2``
     - 5 columns
     - 9.86
   * - ``pair_id_p_w89p855_l13p11_f10``
     - 14 columns
     - 14.09
   * - ``mirror_p_w89p155_l10p665_r11``
     - 6 columns
     - 11.77

Each of these cells, with the twelve odd-step widths of the track repair,
was clean in ``signoff``'s DRC and LVS (``signoff run --only drc,lvs`` on a
configuration of the 22 cells, 25 December 2026). The grid holds
``nfet5_w28p5_l1_f40``, ``pfet5_w94p03_l15p015_f3`` and
``pair_cc2_n_w14_l2_f10``, so the columns and the strip are signed off in CI.
The cells that need no taps are drawn exactly as before, except that a
``cc2`` pair's implant now covers each row on its own instead of the band
between them.

Mixer cells
-----------

The mixer is drawn from grid cells at the committed sizing, and the
primitives' rows measure those cells. ``cesprim.sizing.cells`` names the
cells that the sizing implies, with the builders' own name functions, and
``tests/test_mixer_cells.py`` fails when the grid lacks any of them, so a
sizing change cannot leave the block without its cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Size
     - Area (um2)
   * - ``pair_cc2_n_w7p5_l1_f4``
     - RF pair M1, M2
     - four fingers of 7.5 um by 1 um a side, ABBA over BAAB
     - 227.7
   * - ``quad_n_w8_l0p5_f2``
     - switches M3 to M6
     - two fingers of 8 um by 0.5 um a switch
     - 178.0
   * - ``res_w2p85_l36p5_s2_n2``
     - loads R1, R2
     - two 2.85 um by 36.5 um units in series a load, 52.35 kOhm
     - 871.9
   * - ``mirror_n_w4_l2_r10``
     - MREF, MTAIL
     - 4 um by 2 um units, 1:10
     - 232.3
   * - ``decap_w11_l11_c2_r2``
     - CDEC
     - four 11 um by 11 um MIM units, 1.0 pF
     - 547.0
   * - ``nfet5_w2_l0p5_f1``
     - MSER
     - 2 um by 0.5 um
     - 12.9
   * - ``nfet5_w1_l0p5_f1``
     - MPDN, the inverter's NMOS
     - 1 um by 0.5 um
     - 10.0
   * - ``pfet5_w2_l0p5_f1``
     - the inverter's PMOS
     - 2 um by 0.5 um
     - 15.2

The areas are the cells' bounding boxes with their rings, as ``signoff``
measures a cell's area, in ``signoff run signoff/primitives.toml`` on
25 December 2026 at 19:44 UTC, and every cell of the table is clean in DRC
and LVS in that run. The load's resistance is the hand figure of
``tools/hand_resistor`` (see Resistor array). MPDN and the inverter's NMOS
have one size, so one cell serves both.

Size grid
---------

The grid in ``grids/primitives.toml`` holds the thick-oxide NMOS at nine
sizes, four of them single-finger (the smallest, W 0.42 um and L 0.5 um,
W 18.9 um with L 3 um, and the mixer's MSER and MPDN), the PMOS at five
sizes (the inverter's among them), the NMOS pair in ``cc2`` at seven sizes
(the RF pair and its two earlier sizes among them) and in ``cc1`` and ``id``
at three, one PMOS pair, three switching quads, six mirrors (the mixer's 1:10
tail mirror, a 1:1, a 1:4, a PMOS 1:4 and two 1:1 at odd-step widths), seven
resistor arrays (the mixer's loads, the loads' earlier 38 um units, the
narrowest and shortest unit, three resistors, a parallel array, the widest
unit alone and the mixer's earlier 1.41 um loads), five
decoupling capacitors (the mixer's 1 pF and the smallest unit among them),
and each ring kind alone at three sizes, the smallest of which has the
smallest inner box that the rules allow. It includes the shortest gate
(0.5 um), the narrowest thick-oxide finger (0.42 um), every cell of the
mixer (Mixer cells), three cells that need latch-up taps and four widths
that are odd multiples of the grid step. ``make`` draws every grid cell into
``build/primitives``, and ``signoff/primitives.cells.toml`` is generated from
the same grid.

Sizes off the grid are drawn by the same code. ``tools/size_probe --seed N
--count M`` draws M random transistors, pairs of all three styles and
mirrors, NMOS and PMOS, with widths and lengths on the 5 nm grid, odd
multiples included, drawn log-uniformly up to the builder's bounds (W 0.42 um
to 100 um, L 0.5 um to 20 um, up to 12 fingers or units), a third of them
at the small end (W and L at most 1 um). It runs ``signoff``'s DRC and LVS on
them at the primitives' three corners, and then the own layout checks
(``implants``, ``rings``, ``pins``, and ``dummies`` and ``centroid`` where
they apply). The probe is a study and gates nothing.

.. list-table:: Random sizes, ``tools/size_probe --count 30``, 25 December 2026
   :header-rows: 1

   * - Seed
     - Cells
     - Clean in DRC and LVS
     - Pass the own checks
   * - 27
     - 30
     - 30
     - 30
   * - 28
     - 30
     - 30
     - 30
   * - 29
     - 30
     - 30
     - 30

Before the repair, every cell in the latch-up table above failed LU.2 or
LU.3 in ``signoff``'s DRC, and thirteen odd-step widths, the PMOS mirror of
that table among them, failed m2.2 or li.1 (``signoff run --only drc,lvs``
on the 22 cells, 25 December 2026, commit 1fcf5c5). The earlier probe of
seeds 1 to 3 drew W up to 18.9 um in even multiples of the grid step only,
so it could reach neither defect.

Implant check
-------------

``signoff``'s DRC decks leave several front-end enclosures unchecked. The
KLayout deck checks the tip implant for width and spacing only, Magic checks
its own derived tip implant, and neither checks the implant over a tap, the
thick-oxide marker over diffusion, the nitride poly cut over a poly contact,
or the 2 kOhm implant over ``res_xhigh_po`` (the deck writes rpm.3 for
``rpm`` only). ``cesprim check implants GDS`` reads the layout alone and holds
these rules, with every distance taken from ``cesprim/tech.py``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Shapes
     - Must be
   * - nsd.5a
     - n+ diffusion (diffusion outside the n-well)
     - enclosed by ``nsdm`` by 0.125 um
   * - psd.5a
     - p+ diffusion (diffusion in the n-well)
     - enclosed by ``psdm`` by 0.125 um
   * - psd.5b
     - p+ tap (tap outside the n-well)
     - enclosed by ``psdm`` by 0.125 um
   * - nsd.5b
     - n+ tap (tap in the n-well)
     - enclosed by ``nsdm`` by 0.125 um
   * - hvntm.3
     - n+ diffusion under ``hvi``
     - enclosed by ``hvntm`` by 0.185 um
   * - hvntm.6a
     - p+ tap
     - at least 0.185 um from ``hvntm``
   * - hvdifftap.22
     - diffusion and taps that touch ``hvi``
     - enclosed by ``hvi`` by 0.18 um
   * - licon.15
     - licon on poly, off diffusion and taps
     - enclosed by ``npc`` by 0.10 um
   * - rpm.3
     - poly under a ``poly_res`` marker, heads included
     - enclosed by ``urpm`` by 0.20 um
   * - rpm.4
     - the same poly
     - enclosed by ``psdm`` by 0.11 um
   * - rpm.5
     - the same poly
     - enclosed by ``npc`` by 0.095 um

An enclosure fails when a shape reaches out of its implant or when the
implant's edge comes closer than the rule, measured as a Euclidean distance.
The check exits non-zero and names the rule, the count and the first places.
It also fails on a missing or unreadable GDS, on several top cells and on a
layout with no diffusion or tap, and on a resistor marker with no ``urpm``,
``npc`` or ``psdm`` over it. ``make test`` runs it on every grid cell, and
the gap in ``signoff`` stands as a ``tool:`` row in ``signoff/pending``.

Each rule has a test that cuts its layer on a freshly built cell and must
fail, beside the clean cell. The cuts of ``hvi`` on a pair and of the gate
strap's ``npc`` on a mirror measure the enclosure on the fresh cell first and
leave it 5 nm under the rule, so they keep their bite if a generator draws a
wider margin. Eleven such cuts, from ``psdm`` cut to 0.025 um on a pair's
ring tap to ``npc`` moved down to 0.095 um over a mirror's gate-strap
contacts and ``urpm`` moved 0.185 um off a resistor array, were also written
out and run through ``signoff run --only drc`` on 25 December 2026. The
KLayout deck reported nothing and Magic "No errors found" on every one,
while the check fails each of them.

Centroid check
--------------

``cesprim check centroid GDS`` reads a pair's or a resistor array's layout
alone. For a pair it traces the
nets from poly through licon, li1 and mcon to metal 1, takes the net under
each gate label (``g1`` for side A, ``g2`` for side B) and counts as that
side's gate fingers the poly of the net that crosses diffusion. It prints each
side's finger count, gate area and area-weighted centroid, and the distance
between the two centroids in x and in y. The style is read from the cell's
name.

A common-centroid pair (``cc2`` or ``cc1``) fails when either distance is over
one grid step (5 nm). The interdigitated style is offset by design, so its
distance is printed and not judged. Every pair fails when the two sides have
unequal finger counts or gate area, when a gate label is missing, when both
labels reach one net, or when a gate net reaches diffusion or a tap. A
missing or unreadable GDS, or a cell that is not named as a pair, fails too.
``make test`` runs it on every pair of the grid.

.. list-table:: Centroid distances of the grid pairs, ``cesprim check centroid`` on every pair of a fresh build of the grid, 25 December 2026, commit 1fcf5c5
   :header-rows: 1

   * - Cells
     - x (um)
     - y (um)
   * - ``cc2`` and ``cc1``, all sizes
     - 0
     - 0
   * - ``pair_id_n_w0p42_l0p5_f2``, ``pair_id_n_w2_l0p5_f4``
     - 1.56
     - 0
   * - ``pair_id_n_w5_l1_f4``
     - 2.56
     - 0

The interdigitated distance is two finger pitches, 2·(L + 0.28 um).

Ring-enclosure check
--------------------

``cesprim check rings GDS`` reads the layout alone and takes no list of the
rings that the generator meant to draw. Each diffusion island that poly
crosses under ``hvi`` is a device, a PMOS inside an n-well and an NMOS
outside one, dummies included. Each hole in the tap is a closed ring, p+ when
the tap lies outside the n-well under ``psdm`` and n+ when it lies inside it
under ``nsdm``. For each device the check takes the innermost closed ring of
its own kind around its diffusion and measures the least distance from the
diffusion to that ring's tap. The device fails when there is no such ring or
when the distance is over 1.5 um. The farthest in the grid is 0.825 um, in
every pair and every mirror (``cesprim check rings`` on every MOS cell of a
fresh build of the grid, 25 December 2026, commit 1fcf5c5), so a block's
outer ring cannot stand in for a primitive's own. The check prints the worst
distance with its device. A missing or unreadable GDS, or a layout without a
device, fails.

The fault ``guard_ring_deleted`` removes the tap, its licons and its implant
from every pair's ring in a copy of the generator. RC extraction cannot see
the missing ring, because the substrate is one node either way, and
``signoff`` reports the fault caught by the ring check on the RF pair.

Dummy check
-----------

LVS drops dummies, and the centroid check counts only the fingers on the
gate labels, so nothing else notices a dummy that is missing, shortened or
standing on no diffusion. ``cesprim check dummies GDS`` reads a pair's,
mirror's or resistor array's layout alone. In a MOS cell the gate fingers are
poly over diffusion, grouped into rows, and a finger is active when its poly
carries a gate label (``g1`` and ``g2``, or ``in``). Each row must begin and
end with a dummy whose gate length and width are the active fingers', on an
island of its own that reaches past the gate on both sides as far as the
active end slots do. The gap from each dummy gate to its active neighbour's
gate must be the gap that the rules give, closer than one grid step. With
nothing between the two islands that is 0.83 um, an island end with its
contact column on each side (licon.11, licon.1 and licon.5a) and
hvdifftap.15a between the islands, the same gap that separates the active
islands of a mirror. With a tap column of the ring's kind between them it is
1.68 um, the two island ends, hvdifftap.15b on each side and the column's
licon with its licon.7 enclosures. In a resistor array
a dummy is a body whose heads join only the ring, and it must have the
active bodies' width and length at the active units' pitch. Poly at a row's
end over no diffusion is named as such. ``make test`` runs it on every pair,
mirror and resistor array of the grid.

Pin check
---------

A pin shape (datatype 16 on li1 to metal 4) marks where a user of the cell
connects, and an abstract such as a LEF pin is drawn from it. A pin shape
that reaches past its metal points at metal that is not there.
``cesprim check pins GDS`` fails every pin shape that is not inside the
drawn metal of its own layer, and names its label and the part that hangs
off. A cell without a pin shape fails too. ``make test`` runs it on every
grid cell.

``signoff`` judges the drawn metal and not the abstract. Its LVS takes the
label on the pin layer and not the pin shape, and its DRC checks the metal
under the pin. In a ``signoff run --only drc,lvs`` on 25 December 2026,
``pair_id_n_w5_l1_f4`` with its ``g1`` metal 1 column cut across for 0.3 um
between the label and the gate contact, the pin shape still bridging the
cut, failed LVS with "port g1 lacks 1 nfet_g5v0d10v5 gate". A 0.1 um gap
cut under the same pin failed m1.2 in both DRC decks and LVS the same way.
The two pin cuts in the table below pass ``signoff``, and rightly, because
each leaves the label on the piece of metal that still reaches the devices,
so the circuit is whole and only the pin shape is wrong.

Cut check
---------

Every contact and via must be exactly the square of its rule, and every
licon slot in a precision resistor's head exactly its width by its length.

.. list-table::
   :header-rows: 1

   * - Layer
     - Rule
     - Size
   * - ``licon``
     - licon.1
     - 0.17 by 0.17 um
   * - ``licon`` in a ``res_xhigh_po`` head
     - licon.1b, licon.1c
     - 0.19 by 2.0 um
   * - ``mcon``
     - ct.1
     - 0.17 by 0.17 um
   * - ``via``
     - via.1a
     - 0.15 by 0.15 um
   * - ``via2``
     - via2.1a
     - 0.2 by 0.2 um
   * - ``via3``
     - via3.1
     - 0.2 by 0.2 um
   * - ``via4``
     - via4.1
     - 0.8 by 0.8 um

``cesprim check cuts GDS`` merges each cut layer, so two cuts that overlap or
touch are judged as the one cut that the mask holds, and fails every cut that
is not a rectangle or not its rule's size. It names the rule, the layer, the
cut's corners and its size. A licon counts as a slot where it touches poly
that crosses ``poly_res`` under ``urpm``. A GDS without a cut fails, and so
does a missing or unreadable one. ``make test`` runs it on every grid cell,
which draws ``licon``, ``mcon``, ``via`` and ``via3``.

``signoff``'s DRC catches some of these cuts and not others. In a
``signoff run --only drc`` on 25 December 2026 the KLayout deck failed an
``mcon`` of ``pfet5_w5_l1_f4`` widened by 5 nm (ct.1_b), a ``via`` of
``pair_cc2_n_w5_l1_f4`` widened by 5 nm (via.1a_b) and a ``via3`` of
``decap_w11_l11_c2_r2`` widened by 5 nm (via3.1_b, with m4.3). Magic named no
cut size. For the wider ``via`` and ``via3`` it named the enclosures that they
broke (via.5a and met4.3), and for the wider ``mcon`` it named the spacing to
the next ``mcon``, now 0.185 um (mcon.2), which the KLayout deck failed too
(ct.2). Neither deck reported anything for a licon of ``pfet5_w5_l1_f4`` moved
0.275 um down into its neighbour, which leaves one cut of 0.17 by 0.235 um, or
for a licon slot of ``res_w1p41_l14p86_s2_n2`` widened by 5 nm to 0.195 um.
The KLayout deck tests licon.1 only for a cut that is not a rectangle, and
Magic's cut rules are least widths. Neither deck reported anything either, in
two drc-only runs at 19:39 and 19:40 UTC that day, for
``res_w2p85_l38_s2_n2``, then the mixer's load array, with the whole poly of
its left or its right dummy body deleted, heads too. That leaves the body's
eight 0.19 by 2 um licon slots and its li heads over bare field, because the
KLayout deck holds no licon inside poly or diffusion. ``cesprim check cuts``
fails it (the eight slots are judged as squares, licon.1), and so do
``implants`` (a resistor marker over no poly) and ``dummies`` (the outermost
body is active). The licon gap stands as a ``tool:`` row in
``signoff/pending``.

Mutations
---------

The cuts below are applied by the tests to freshly built cells, and each
fails the named own check (``pytest tests/test_implants.py
tests/test_dummies.py tests/test_pins.py``, 25 December 2026). Written out
and run on 25 December 2026, every one of them passed ``signoff``'s DRC, LVS
and extraction (``signoff run --only drc,lvs,pex``) and the own checks of
commit 1fcf5c5 that apply to it (``implants``, ``rings`` and ``centroid``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Cut
     - Fails
   * - ``res_w1p41_l14p86_s2_n2``
     - ``urpm`` moved left 0.185 um, 0.015 um over the right dummy's body
     - ``implants``, rpm.3
   * - ``res_w1p41_l14p86_s2_n2``
     - ``npc`` moved right 0.21 um, 0.115 um of the left dummy outside it
     - ``implants``, rpm.5
   * - ``res_w1p41_l14p86_s2_n2``
     - ``npc`` shrunk 0.05 um on the right, 0.045 um of enclosure
     - ``implants``, rpm.5
   * - ``pair_id_n_w5_l1_f4``
     - ``hvi`` cut at the top to 0.175 um over the ring tap, 5 nm under
       the rule
     - ``implants``, hvdifftap.22
   * - ``mirror_p_w4_l2_r4``
     - the gate strap's ``npc`` moved down to 0.095 um over its contacts,
       5 nm under the rule
     - ``implants``, licon.15
   * - ``pair_id_n_w5_l1_f4``
     - the right dummy's poly shortened by 0.125 um (gate length 0.875 um)
     - ``dummies``
   * - ``mirror_p_w4_l2_r4``
     - the left dummy's poly deleted
     - ``dummies``
   * - ``pair_id_n_w5_l1_f4``
     - the right dummy's diffusion deleted, its contacts left on nothing
     - ``dummies``
   * - ``pair_id_n_w5_l1_f4``
     - the ``g1`` metal 1 column cut across under its pin
     - ``pins``
   * - ``pair_cc1_n_w5_l1_f4``
     - the metal 2 under the right half of the ``d2`` pin cut away
     - ``pins``

Changes to the checks
---------------------

The tests also hold each own check against small changes to its code. Each
change below was made alone in a copy of the tree, and the tests of that
check were run on it (25 December 2026). Every one passed the tests of commit
c8e44e9 and fails at least one test now. Each new case is written against
fixed numbers or a hand-drawn layout, not against the check's own constants.

.. list-table::
   :header-rows: 1

   * - Check
     - Change
     - Test that fails
   * - ``implants``
     - enclosure measured by projection instead of Euclidean distance
     - ``nsdm`` notched 0.05 um off a diffusion corner each way, 0.071 um
       from it against 0.125 um
   * - ``rings``
     - the 1.5 um limit moved to 1.505 um, or to 1.495 um
     - rings drawn 1.5 um and 1.505 um out, given as numbers
   * - ``rings``
     - the tap's implant no longer read
     - an NMOS in a ring under ``nsdm`` with no n-well, and a PMOS in an
       n-well ring under ``psdm``
   * - ``centroid``
     - the y distance not judged
     - a ``cc2`` pair with the rows AAAB over BBBA, and the mirror image,
       1.825 um apart in y and 0 in x
   * - ``centroid``
     - body area of a resistor array not compared
     - both bodies of one resistor shortened by 0.1 um at each end, 2.484 um²
       against 2.76 um², each resistor in turn
   * - ``ring-net``
     - ``mcon`` between li and metal 1 not judged
     - a metal 1 ring 0.5 um outside the li ring, its label on it
   * - ``ring-net``
     - piece count not judged
     - a 1 um metal 1 square in the ring's opening
   * - ``ring-net``
     - cuts off the ring not judged
     - one ``licon``, or one ``mcon``, in the ring's opening
   * - ``tempco``
     - the report's least gain taken as the greatest
     - the printed report of two points of unequal gain and THD, in both
       orders
   * - ``tempco``
     - the resistor corners of the points swapped
     - the point list read against 125 °C with the low corner and -40 °C
       with the high one, and the 30 um loads run through the default points
   * - ``tempco``
     - the tail's highest level reported as its lowest
     - a tail at 0.45 V then 0.40 V, and the other way round
   * - ``settle.py``
     - the step limit loosened by 5 %, or the row minimum lowered by 10 %
     - steps of 0.500 ns and 0.510 ns against 0.5051 ns, and records of
       1000 and 999 rows
   * - the sizing's prediction against its transient
     - a failed transient read as a gain when it also carries one
     - a result with both an error and a gain

The fault patches are applied with ``patch --dry-run`` in the tests, which
now also fail a patch that fits only at an offset or with fuzz.

The dummy check's gap rule and the cut check were held against seven more
changes in the same way on 25 December 2026, and each fails at least one
test: the cut check comparing only a cut's width, reading every resistor
slot as a square licon, no longer failing a cut that is not a rectangle, or
passing a GDS without a cut; the dummy check letting a gap one grid step off
the rules pass, never seeing a tap column in a dummy gap, or seeing one in
every gap. Before the gap rule, the dummy check held the gaps only equal to
one another and at most 1.68 um, so both dummies of a row moved out by the
same step passed it.

RF pair transconductance
------------------------

The mixer's gain is (2/π)·gm·R, so 12 dB with the 52.35 kOhm load needs
119 uS from one side of the RF pair. The project keeps its minimum of
150 uS, judged on the extracted netlist at tt, at ss with -40 C and 3.0 V,
and at ff with 125 C and 3.6 V.

The bench ``benches/pair_gm.sp`` feeds each drain with an ideal 20 uA source
from the supply. It holds the common source at 0.3 V, where the mixer's tail
node sits, and the body at 0 V. A 1 kH inductor from drain to gate closes a DC
loop that sets the gate so that the side takes exactly 20 uA, which leaves the
drain at the gate voltage. A 1 F capacitor in series with a 0 V source holds
the drain at AC ground, and a 1 V AC source drives the gate through another
1 F capacitor. The current in the 0 V source at 1 MHz is then the side's
transconductance, printed in uS as ``gm_us``.

.. list-table:: Transconductance of one side of ``pair_cc2_n_w7p5_l1_f4`` at 20 uA
   :header-rows: 1

   * - Corner
     - Schematic (uS)
     - Extracted (uS)
   * - tt, 27 C, 3.3 V
     - 302.3
     - 301.0
   * - ss, -40 C, 3.0 V
     - 378.1
     - 376.0
   * - ff, 125 C, 3.6 V
     - 234.0
     - 233.2

The extracted figures are the row ``rf_pair_gm`` of ``signoff run
signoff/primitives.toml`` on 25 December 2026 at 19:44 UTC. The schematic
figures come from ``tools/hand_gm`` at each corner at 19:49 UTC that day,
which runs the same deck on the written subcircuit with the kit's combined
library. Each side has gm/ID of about 15 S/A at tt. At a fixed current gm/ID
falls as the temperature rises, so the hot corner gives the lowest figure.

Hand check
~~~~~~~~~~

``tools/hand_gm tt 27 3.3`` also prints the operating point of one finger of
side A. Each finger carries 5 uA, with VGS of 0.988 V and VTH of 0.922 V at
the 0.3 V source to body voltage, so VGS - VTH is 0.0662 V. The
strong-inversion figure for one side is then 2·ID/(VGS - VTH) =
2 · 20 uA / 0.0662 V = 604 uS.

.. list-table:: Bench against hand figure at tt, 27 C, 3.3 V
   :header-rows: 1

   * - Figure
     - gm (uS)
     - Ratio to the extracted bench
   * - Bench, extracted
     - 301.0
     - 1.00
   * - Bench, schematic
     - 302.3
     - 1.00
   * - Sum of the four fingers' model gm
     - 302.6
     - 1.01
   * - Strong inversion, 2·ID/(VGS - VTH)
     - 604
     - 2.01

The hand figure is high because an overdrive of 0.0662 V puts the device in
moderate inversion, where the square law overstates gm. The project asks
this comparison to agree within a factor of 2. The 7.5 um fingers run at a
smaller overdrive than the earlier 6.25 um fingers, whose figure was 1.76
times the bench, and the strong-inversion figure now lies just outside that
factor, 2.01 times the extracted bench and 2.00 times the schematic one. The
sum of the fingers' model gm, which holds for any inversion level, agrees
with the bench within 1 %.

RF pair gate and drain balance
------------------------------

A difference between the two sides' capacitance turns common-mode LO and RF
feedthrough into a differential error, so the project holds the RF pair's
gate and drain imbalance each to at most 2 %, in the rows
``rf_pair_gate_imbalance`` and ``rf_pair_drain_imbalance``, on the extracted
netlist at the three corners.

The bench ``benches/pair_cap.sp`` biases four copies of the pair as
``pair_gm.sp`` does, 20 uA a side with the source at 0.3 V. In each copy one
pin is driven by a 1 V AC source in series with it, and 1 F holds every other
pin at AC ground. The capacitance into the pin is the imaginary part of that
source's current over 2·π·f at 10 MHz, where the gate resistance changes the
reading by about 2e-6 of itself. The bench prints ``cg1_ff``, ``cg2_ff``,
``cd1_ff`` and ``cd2_ff``, and each imbalance as 100 times the absolute difference of C1 and C2 over the mean
of the two. ``tests/test_pair_cap.py`` runs the same deck on a subcircuit of
known capacitors (``tests/cases/pair_cap_known.spice``) and must read them
within 1 %, with either side the larger.

.. list-table:: Gate and drain capacitance of one side of ``pair_cc2_n_w7p5_l1_f4``, extracted
   :header-rows: 1

   * - Corner
     - ``cg1_ff``, ``cg2_ff``
     - ``cd1_ff``, ``cd2_ff``
     - Gate, drain imbalance (%)
   * - tt, 27 C, 3.3 V
     - 86.91, 86.92
     - 24.72, 24.72
     - 0.0031, 0.0008
   * - ss, -40 C, 3.0 V
     - 86.90, 86.91
     - 25.13, 25.13
     - 0.0039, 0.0008
   * - ff, 125 C, 3.6 V
     - 86.50, 86.51
     - 24.27, 24.27
     - 0.0024, 0.0007

These are the bench ``pair_cap`` of the same ``signoff`` run as the
transconductance, 25 December 2026 at 19:44 UTC. The earlier RF pair
``pair_cc2_n_w5_l1_f4`` read 2.70 % of gate imbalance at every corner before
the strap change, as the table under Differential pair shows.

Hand check
~~~~~~~~~~

``tools/hand_cgate`` reads the finger size and count from the cell's name and
the card that a 7.5 um by 1 um ``nfet_g5v0d10v5`` bins to at tt
(``nhv_model.18`` in the kit's combined ``models_fet.spice``), with
toxe = 11.6 nm, epsrox = 3.9 and cgso = cgdo = 2.75e-10 F/m. For one side,
four fingers of W 7.5 um and L 1 um, W·L·Cox is 89.3 fF and the overlap
2·W·cgso is 16.5 fF. It then runs the bench on the written subcircuit.
You run it as ``tools/hand_cgate [CELL [PRIMITIVES_DIR [RUN_DIR]]]``, which by
default reads the cell that ``benches/pair_cap.sp`` instantiates, now
``pair_cc2_n_w7p5_l1_f4``, from ``build/primitives`` and writes its decks to
``build/hand_cgate``. For another NMOS pair it puts that cell in the
bench in place of the RF pair, and it stops with a message on a name it cannot
read or a missing netlist.

.. list-table:: Gate capacitance of one side at tt, 27 C, 3.3 V, from ``tools/hand_cgate`` on 25 December 2026 at 19:49 UTC and the extracted bench of the ``signoff`` run at 19:44 UTC
   :header-rows: 1

   * - Figure
     - C (fF)
     - Schematic bench over the figure
   * - W·L·Cox plus overlap
     - 105.8
     - 0.72
   * - (2/3)·W·L·Cox plus overlap, saturation
     - 76.1
     - 1.00
   * - Bench, schematic
     - 76.4
     - 1.00
   * - Bench, extracted
     - 86.9
     - 0.88

Each device of the bench is diode-connected, far above its saturation
voltage, so the saturation figure is the nearer one. Both lie within a
factor of 2 of the bench. The extracted figure adds the gate wiring
(10.5 fF) to the schematic one.

RF pair offset
--------------

The bench ``benches/pair_offset.sp`` biases the RF pair as ``pair_gm.sp``
does, 20 uA a side with the source at 0.3 V, and leaves each drain tied to its
own gate by the DC servo. Each side then carries exactly 20 uA, and the
difference of the two gate voltages is the input-referred offset, printed as
``vos_mv``. Because each drain follows its own gate, the two sides' drain
voltages differ by the offset too, which makes the reading low by gds/gm,
0.44 % at tt (``tools/hand_offset`` on 25 December 2026 at 19:49 UTC). The row
``rf_pair_offset`` takes its sigma over 200 mismatch samples at tt on the
extracted netlist. A sigma taken from 30 samples has a standard error of about
13 %, which the row's allowance of 20 % over the hand figure cannot hold, so
the row takes 200 samples (about 5 %).

The kit applies mismatch to ``nfet_g5v0d10v5`` as a threshold shift only,
``sw_mm_vth0`` of 8.2 mV·um over the square root of each instance's W·L
(the kit's combined ``models_global.spice``, written there as 11.6 mV·um over
the square root of 2). It has no current-factor term. ``tools/hand_offset``
reads these values and gives the Pelgrom figure.

.. list-table:: Pelgrom figure of the offset of ``pair_cc2_n_w7p5_l1_f4``, ``tools/hand_offset`` on 25 December 2026 at 19:49 UTC
   :header-rows: 1

   * - Step
     - Sigma (mV)
   * - One finger, 8.2 mV·um / sqrt(7.5 um · 1 um)
     - 2.994
   * - One side, the mean of its four fingers, divided by sqrt(4)
     - 1.497
   * - The pair, two independent sides, times sqrt(2)
     - 2.117

The row's maximum is 1.2 times this figure, 2.54 mV, tightened from the
2.78 mV of the earlier 6.25 um fingers, whose Pelgrom figure was 2.319 mV.
Over 200 samples at tt on the extracted netlist the row reads 2.274 mV, 1.07
times the Pelgrom figure (``signoff run signoff/primitives.toml`` on
25 December 2026 at 19:44 UTC), within the factor of 1.5 that the project
asks of this comparison.

The three styles were compared at the RF pair's 7.5 um size.

.. list-table:: Offset sigma over 200 mismatch samples at the RF pair's 7.5 um size, extracted, tt, 27 C, 3.3 V
   :header-rows: 1

   * - Cell
     - Sigma (mV)
     - Over the Pelgrom figure of 2.117 mV
   * - ``pair_cc2_n_w7p5_l1_f4``
     - 2.274
     - 1.07
   * - ``pair_cc1_n_w7p5_l1_f4``
     - 2.183
     - 1.03
   * - ``pair_id_n_w7p5_l1_f4``
     - 2.183
     - 1.03

The three figures come from ``tools/offset_styles --samples 200`` on
25 December 2026 (19:54 to 19:55 UTC), which reads the RF pair from
``benches/pair_offset.sp`` and runs that bench on the three styles at its
size with ``signoff``'s fixed seeds. Its figure of ``pair_cc2_n_w7p5_l1_f4``
is the row ``rf_pair_offset`` of the ``signoff`` run of 19:44 UTC exactly.
The three styles hold the same four fingers of 7.5 um by 1 um a side, so they
share the Pelgrom figure of 2.117 mV, and every figure lies within the factor
of 1.5 of it that the project asks of this comparison. The same study at the
earlier 6.25 um size, in which ``pair_cc2_n_w6p25_l1_f4`` was the RF pair,
read 2.240 mV, 2.393 mV and 2.394 mV against 2.319 mV earlier that day.

Note that ``cc1`` and ``id`` read almost the same figure at both sizes. The
kit's mismatch model draws each finger on its own and holds no gradient
across the die, so with the same fixed seeds the figures differ only by
which finger takes which draw and by the extracted wiring. The layout's
symmetry is held by the centroid check, not by this comparison.

The RF pair's size before 6.25 um, ``pair_cc2_n_w5_l1_f4``, read 3.19 mV over
the row's 30 samples against its maximum of 3.11 mV, and 2.77 mV over 200, so
its row stood unmet from the fixed draw of 30 samples and not from the
layout.

The kit's mismatch model draws each device on its own and has no gradient
across the die, so the three styles read the same within the sampling error
of 200 samples (about 5 %). What the common-centroid styles gain against a
process gradient is not modelled by these runs.

``tests/test_pair_offset.py`` holds the bench's measurement against a second
method on the schematic. A 5 mV source in series with the gates of one side
shifts that side's threshold by exactly 5 mV. A DC sweep of the differential
gate voltage with both drains held finds the input where the drain currents
are equal, and the servo bench must read the same offset with the same sign
within 2 %. With the shift on side 1 the sweep reads +5.000 mV and the bench
+4.980 mV, and with it on side 2 they read -5.000 mV and -4.980 mV (the test
on 25 December 2026).

Tail mirror
-----------

The mixer's tail mirror ``mirror_n_w4_l2_r10`` takes the 4 uA reference and
gives ten times it to the tail. The bench ``benches/mirror_ratio.sp`` feeds
exactly 4 uA into ``in`` with the source and body at 0 V, and prints the
output current over the input current twice: ``ratio`` with the output held
at the reference's own gate voltage, and ``ratio_tail`` with it held at
0.3 V, where the mixer's tail node sits. The row ``tail_mirror_ratio`` holds
``ratio`` within 3 % of 10 at the three corners. ``ratio_tail`` is a stretch
row that gates nothing, because the figure is an input of the mixer's sizing
rather than a property of the mirror.

.. list-table:: Tail mirror ratio, extracted
   :header-rows: 1

   * - Corner
     - ``ratio``
     - ``ratio_tail``
   * - tt, 27 C, 3.3 V
     - 9.985
     - 9.546
   * - ss, -40 C, 3.0 V
     - 9.981
     - 9.556
   * - ff, 125 C, 3.6 V
     - 9.988
     - 9.505

On the schematic ``ratio`` is exactly 10 at every corner and ``ratio_tail``
reads 9.517 to 9.573 (the bench on the written subcircuit at the three
corners, ``signoff sim`` with ``--schematic`` on 25 December 2026, commit
1fcf5c5), and the extracted ``ratio`` is 0.12 % to 0.19 % lower. With the
output at 0.3 V the output units' drains sit 0.68 V below the reference's,
whose drain stands at its gate voltage of 0.981 V in ``tools/hand_mirror``'s
operating point at tt. Their output conductance costs about 4.5 % at tt in
the extracted ``ratio_tail`` of 9.546, so the tail takes about 38.2 uA rather
than 40 uA. The mixer's sizing must take this into account, or a longer unit
must be used.

The kit applies a threshold shift only to each unit, 8.2 mV·um over the
square root of W·L, which is 2.90 mV for a 4 um by 2 um unit.
``tools/hand_mirror`` takes gm/ID of the reference at 4 uA from an operating
point on the schematic, 9.22 per volt at tt, and gives the sigma of the ratio
(``tools/hand_mirror`` on 25 December 2026, commit 1fcf5c5).

.. list-table:: Hand figure of the tail mirror's ratio sigma
   :header-rows: 1

   * - Step
     - Value
   * - Threshold sigma of the reference unit
     - 2.899 mV
   * - Threshold sigma of the mean of the ten outputs, divided by sqrt(10)
     - 0.917 mV
   * - Their difference, sqrt of the sum of squares
     - 3.041 mV
   * - Relative sigma of the ratio, times gm/ID
     - 2.80 %
   * - Sigma of the ratio, times 10
     - 0.280

The row ``tail_mirror_sigma`` takes the sigma of ``ratio`` over 30 mismatch
samples at tt on the extracted netlist, with a maximum of 1.5 times the hand
figure, 0.42, since a factor of 1.5 is the agreement that the project asks of
this comparison. The samples read 0.304, 1.08 times the hand figure.
``tests/test_mirror_ratio.py`` runs the bench on a subcircuit of known ratio
and output conductance, and must read the ratio within 0.1 % with its sign.

These figures are the rows of ``signoff run signoff/primitives.toml`` in the
``.ci/run`` of 25 December 2026 at 07:10 UTC, confined to two cores.

RF pair area
------------

The mixer's area budget gives the RF pair 400 um2 (Gilbert-cell mixer,
Budgets). The drawn ``pair_cc2_n_w7p5_l1_f4`` with its ring measures
227.72 um2, the row ``rf_pair_area`` of ``signoff run signoff/primitives.toml``
on 25 December 2026 at 19:44 UTC, the same run as the transconductance. The
earlier ``pair_cc2_n_w6p25_l1_f4`` measures 198.5 um2 in that run.
