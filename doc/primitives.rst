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

Every MOS cell sits inside its own guard ring tied to its bulk pin, and the
whole cell is covered by the thick-oxide marker (``hvi``). The rules that the
generators use are held once in ``cesprim/tech.py`` under the kit's own rule
names.

Thick-oxide transistor
----------------------

``cesprim.devices.mos.mos`` draws a multi-finger ``nfet_g5v0d10v5``. The
fingers stand on one diffusion island and share their sources and drains.
Each source and drain has a column of contacts on li1 and a metal 1 strip.
The strips land by via on two metal 2 tracks that run over the row, one for
the drains and one for the sources. The gates are joined above the row by a
poly strap with a contact on every finger, on li1 and metal 1. The cell name
is ``nfet5_wW_lL_fF``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``device``
     - Device type
     - ``nfet_g5v0d10v5``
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
The two-row common-centroid style ``cc2`` places side A and side B as ABBA in
the upper row and BAAB in the lower row, so the two sides share one centroid
in x and in y. Half of each side's fingers sit in each row, which is why the
number of fingers per side must be even.

The fingers of a row share their diffusion. Every odd source or drain between
fingers is the common source, and every even one is the drain of the fingers
beside it, so no drain is shared between the sides. The source strips run on
metal 1 through both rows and are joined by a metal 2 track between the rows.
Each row carries a metal 2 track for each drain, and the tracks of the two
rows are joined by metal 2 columns at the left (``d1``) and right (``d2``)
ends.

Side A's gates are strapped in poly above the upper row and below the lower
row, and side B's gates meet in one strap between the rows. Each strap has a
contact on every finger and runs on li1 to a metal 1 column at one end of the
pair, ``g1`` at the left and ``g2`` at the right. The two columns have the
same length and sit at the same distance from the outer dummies, so the gate
wiring of the two sides is a mirror image apart from the straps themselves.
In the extracted RF pair the drains see the same wiring capacitance, while
``g1`` carries about 1.8 fF more to the ring than ``g2``, because side A has
two straps and both run beside the ring.

Each end of each row has one dummy finger on its own diffusion island, at the
same gate pitch as the active fingers, so that the outer fingers see the same
poly around them as the inner ones. The gap between a dummy's island and the
active island is the thick-oxide diffusion spacing (hvdifftap.15a, 0.30 um),
and this sets the pitch. Gate, source and drain of every dummy are tied on
li1 to the ring, so LVS drops them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``style``
     - Matching style
     - ``cc2``
   * - ``device``
     - Device type
     - ``nfet_g5v0d10v5``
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
     - metal 2 track between the rows
     - signal
   * - ``b``
     - metal 1 ring
     - supply

Guard ring
----------

``cesprim.primitives.ring.ring`` draws a closed p+ tap ring in the substrate
around an inner box, with contacts all round on li1 and metal 1. The ring is
0.41 um wide, which is one licon with the tap's enclosure (licon.7) on each
side. The cell name is ``ring_p_wW_hH`` for an inner box of W by H um. The
inner box must be at least 0.27 um in each direction (difftap.3) and hold
0.14 um2 (m1.7, the smallest metal 1 hole).

The ring alone holds no device, and ``signoff``'s LVS refuses a schematic
without a device. For these cells the own check ``cesprim check ring-net GDS``
stands in. It passes when tap, li1 and metal 1 each form one closed ring,
licons and mcons join them and lie on the ring, and the only label is ``b``
on the metal 1 ring. The gap is listed in ``signoff/pending``.

Size grid
---------

The grid in ``grids/primitives.toml`` holds the bare transistor at three
sizes, the ``cc2`` pair at three sizes and the ring alone at three sizes,
the smallest of which has the smallest inner box that the rules allow. It includes the
shortest gate (0.5 um), the narrowest thick-oxide finger (0.42 um) and the
mixer's RF pair, ``pair_cc2_n_w5_l1_f4``. ``make`` draws every grid cell into
``build/primitives``, and ``signoff/primitives.cells.toml`` is generated from
the same grid.

RF pair transconductance
------------------------

The mixer's gain is (2/π)·gm·R, so 12 dB with a 44 kOhm load needs 142 uS
from one side of the RF pair. The project sets a minimum of 150 uS, judged on
the extracted netlist at tt, at ss with -40 C and 3.0 V, and at ff with
125 C and 3.6 V.

The bench ``benches/pair_gm.sp`` feeds each drain with an ideal 20 uA source
from the supply. It holds the common source at 0.3 V, where the mixer's tail
node sits, and the body at 0 V. A 1 kH inductor from drain to gate closes a DC
loop that sets the gate so that the side takes exactly 20 uA, which leaves the
drain at the gate voltage. A 1 F capacitor in series with a 0 V source holds
the drain at AC ground, and a 1 V AC source drives the gate through another
1 F capacitor. The current in the 0 V source at 1 MHz is then the side's
transconductance, printed in uS as ``gm_us``.

.. list-table:: Transconductance of one side at 20 uA
   :header-rows: 1

   * - Corner
     - Schematic (uS)
     - Extracted (uS)
   * - tt, 27 C, 3.3 V
     - 259.0
     - 257.6
   * - ss, -40 C, 3.0 V
     - 319.4
     - 317.3
   * - ff, 125 C, 3.6 V
     - 203.4
     - 202.5

The extracted figures are the row ``rf_pair_gm`` of ``signoff run
signoff/primitives.toml`` in the ``.ci/run`` of 25 December 2026 at 05:21 UTC, confined to two cores. The schematic
figures come from ``tools/hand_gm`` at each corner on 25 December 2026, which
runs the same deck on the written subcircuit with the kit's combined library.
Each side has gm/ID of about 13 S/A at tt. At a fixed current gm/ID falls as
the temperature rises, so the hot corner gives the lowest figure.

Hand check
~~~~~~~~~~

``tools/hand_gm tt 27 3.3`` also prints the operating point of one finger of
side A. Each finger carries 5 uA, with VGS of 1.014 V and VTH of 0.914 V at
the 0.3 V source to body voltage, so VGS - VTH is 0.100 V. The
strong-inversion figure for one side is then 2·ID/(VGS - VTH) =
2 · 20 uA / 0.100 V = 399 uS.

.. list-table:: Bench against hand figure at tt, 27 C, 3.3 V
   :header-rows: 1

   * - Figure
     - gm (uS)
     - Ratio to the extracted bench
   * - Bench, extracted
     - 257.6
     - 1.00
   * - Bench, schematic
     - 259.0
     - 1.01
   * - Sum of the four fingers' model gm
     - 259.3
     - 1.01
   * - Strong inversion, 2·ID/(VGS - VTH)
     - 399
     - 1.55

The hand figure is high because an overdrive of 0.1 V puts the device in
moderate inversion, where the square law overstates gm. It lies within a
factor of 2 of the bench, which is the agreement that the project asks of
this comparison.

RF pair area
------------

The architecture gives the RF pair 400 um2 of the mixer's area. The drawn
``pair_cc2_n_w5_l1_f4`` with its ring measures 184.6 um2, the row
``rf_pair_area`` of the same ``signoff`` run.
