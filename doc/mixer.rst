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
     - Reference current sunk by the block, 4 uA nominal
   * - ``rfp``, ``rfn``
     - input
     - RF, differential, on a 1.4 V common mode
   * - ``lop``, ``lon``
     - input
     - LO, differential square wave between 0.94 V and 1.74 V
   * - ``ifp``, ``ifn``
     - output
     - IF, differential, drives 0.5 pF on each side

Sizes
-----

The RF pair, the switches, the loads, the LO levels and the RF common mode
are the refined sizing of ``cesprim size mixer --refine`` (Sizing, Refining by
simulation), which writes them to ``data/sizing/mixer.toml``. The mirror, the
decoupling and the enable path are fixed in ``cesprim/sizing/mixer.py`` and
``cesprim/schematic.py``.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
     - Operating point (tt, 27 °C, 3.3 V)
   * - M1, M2
     - ``nfet_g5v0d10v5``
     - 5 fingers of W 5 um, L 1 um each
     - About 19 uA each
   * - M3 to M6
     - ``nfet_g5v0d10v5``
     - W 16 um, L 0.5 um
     - Switched by the LO
   * - MTAIL
     - ``nfet_g5v0d10v5``
     - 10 units of W 4 um, L 2 um
     - About 39 uA
   * - MREF
     - ``nfet_g5v0d10v5``
     - 1 unit of W 4 um, L 2 um
     - 4 uA
   * - R1, R2
     - ``res_xhigh_po_1p41``
     - w 1.41 um, L 37 um (54.7 kOhm at 25 °C)
     - About 1.06 V drop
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

Each RF finger, tail unit and decoupling unit is its own instance, as the
primitives draw them, so the schematic carries no multiplier of its own.
MSER is 2 um wide so that a quarter of it is still a legal device (Design
review of the architecture, R2).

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
     - 100 MHz sine, 100 mV peak differential on the 1.4 V common mode
   * - ``lop``, ``lon``
     - 99 MHz differential square wave between 0.94 V and 1.74 V, 0.2 ns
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

The noise testbench holds the LO static, ``lop`` at 1.74 V and ``lon`` at
0.94 V, and drives ``rfp`` and ``rfn`` from one source split by two
controlled sources. ``vn_nv`` is the input-referred density at 1 MHz. The
deck prints the LO levels that it used, and prints no figure when the
density is not positive, so a negative or nan density fails the run. At
these levels the noise of every device is positive at all five corners
(``tests/test_mixer_benches.py`` reads each device's share). MSER is the
only fully-on NMOS, and its share is about 17 orders of magnitude below the
total.

Results on the schematic
------------------------

``signoff run signoff/gilbert_mixer.toml`` simulates the schematic netlist at
the five process corners, at -40 °C, 27 °C and 125 °C and at 3.0 V and 3.6 V.
The project adds two rows of its own to the configuration, never to the
locked specification: ``active_current_floor`` (at least 30 uA, so that an
opened tail fails, Design review of the architecture, R3) and
``reference_current`` (4 uA within 1 %, R1). The worst point of each row,
from the run of 25 December 2026 at 09:42 UTC on the refined sizing:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
     - Range over the 30 points
   * - ``conversion_gain``
     - at least 12 dB
     - 16.24 dB
     - fs, 125 °C, 3.0 V
     - 16.24 dB to 20.08 dB
   * - ``if_thd``
     - at most 3 %
     - 1.42 %
     - ff, -40 °C, 3.6 V
     - 0.57 % to 1.42 %
   * - ``active_current``
     - at most 60 uA
     - 43.41 uA
     - sf, 125 °C, 3.6 V
     - 41.99 uA to 43.41 uA
   * - ``off_current``
     - at most 100 nA
     - 5.51 nA
     - sf, 125 °C, 3.6 V
     - 0.048 nA to 5.51 nA
   * - ``active_current_floor``
     - at least 30 uA
     - 41.99 uA
     - fs, -40 °C, 3.0 V
     - 41.99 uA to 43.41 uA
   * - ``reference_current``
     - 3.96 uA to 4.04 uA
     - 4.0009 uA
     - sf, 125 °C, 3.6 V
     - 4.0000 uA to 4.0009 uA
   * - ``startup_time``
     - at most 2 us
     - 0.400 us
     - fs, -40 °C, 3.6 V
     - 0.340 us to 0.400 us
   * - ``if_offset``
     - -40 mV to 40 mV
     - 21.4 mV
     - tt, mean plus 3 s of 30 samples
     - -19.3 mV to 21.4 mV
   * - ``input_noise`` (stretch)
     - at most 30 nV/√Hz
     - 17.64 nV/√Hz
     - sf, 27 °C, 3.3 V
     - 17.55 nV/√Hz to 17.64 nV/√Hz

Every row is met on the schematic at all 30 points. That run of all five
testbenches took 2 min 20 s of wall time on eight cores and 15 CPU minutes.
The conversion and supply rows read the same in the run of 09:15 UTC, made
before the other three testbenches existed. The rows stay in
``signoff/pending`` until the layout is drawn, because ``signoff`` judges
the extracted netlist.

Note that the noise figure reads low by about 1.3 %. The kit writes the
``res_xhigh_po`` body as a voltage-dependent resistor, and ngspice gives such
a resistor no thermal noise, so only the two heads of each load are noisy.
With both loads replaced by plain 54.7 kOhm resistors, the tt point reads
17.83 nV/√Hz against 17.60 nV/√Hz, which agrees with the hand figure of
17.83 nV/√Hz from the two bodies' 4kTR added to the simulated output noise.
The row is a stretch row, and both figures are well inside it.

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
25 December 2026, 20 runs in 113 s with two at once) every point passes:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Point
   * - Gain, 125 °C, low resistor
     - at least 12 dB
     - 13.05 dB
     - fs, 3.0 V
   * - Gain, -40 °C, high resistor
     - at least 12 dB
     - 22.15 dB
     - fs, 3.0 V
   * - THD, -40 °C, high resistor
     - at most 3 %
     - 1.32 %
     - ff, 3.6 V
   * - Conducting switch's VDS over its saturation voltage, -40 °C
     - printed
     - +0.046 V
     - sf, 3.0 V
   * - RF pair's VDS over its saturation voltage plus 0.1 V, -40 °C
     - printed
     - +0.021 V
     - fs, 3.0 V

At 125 °C the RF pair's margin reads -0.006 V at fs, 3.0 V, still 0.094 V
over its saturation voltage, where the sizing sets no target. The gain at
fs, 125 °C, 3.0 V with the low resistor agrees with the refinement's own
transient of the same point, 13.16 dB (Sizing, Refining by simulation), to
0.11 dB. The schematic adds the enable path, the decoupling and the kit's
drain and source areas, which the refinement's netlist leaves out. The same
schematic point reads 16.24 dB in ``signoff``, so the coefficient and the
resistor corner together take 3.2 dB.

The check's tests include the case of the second reading of the plan: with
both loads drawn at 30 um, tt, 125 °C, 3.0 V reads 12.66 dB with the typical
resistor, which would pass, and 11.46 dB with the low one, which the check
fails.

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

.. list-table:: ``cesprim review offset-hand``, 25 December 2026, against the 30 samples of the run of 09:42 UTC
   :header-rows: 1

   * - Figure
     - Value
   * - Drop across a load
     - 1.059 V
   * - One load's sigma
     - 0.642 %
   * - Hand 3 sigma
     - 28.87 mV
   * - ``signoff``'s 3 sigma, 30 samples
     - 20.39 mV
   * - Hand over ``signoff``
     - 1.42

The heads do not explain the gap, because the body is 99.75 % of the load
and the heads' own mismatch changes the estimate to 28.80 mV. A run of 300
samples of the same testbench (``signoff sim signoff/gilbert_mixer.toml
offset --corner tt --samples 300``, 25 December 2026) read a sigma of
9.75 mV, a 3 sigma of 29.2 mV, within 2 % of the hand figure. The 30 fixed
samples therefore read low. They are the draw that the row judges. A draw
that read the true sigma would give about 29 mV, still inside the 40 mV
limit, because the design aims at a true 3 sigma of 30 mV (Design review of
the architecture, R8).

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
2026, 09:15 UTC) the prediction reads high at every point, by a ratio of
1.27 to 1.44 with the widest gap at fs, -40 °C, 3.0 V, so all 30 points
agree within the factor of 2. The prediction leaves out the body effect of
the RF pair and the switches' share of the RF current (Sizing, Prediction
against simulation).
