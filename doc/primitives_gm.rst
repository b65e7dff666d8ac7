Transconductance of the RF pair
-------------------------------

The RF pair ``pair_cc2_n_w5_l1_f4`` has four ``sky130_fd_pr__nfet_g5v0d10v5``
fingers per side, each 5 um wide and 1 um long, with a common source. The
project sets a minimum of 150 uS on the transconductance of one side.

The bench ``benches/pair_gm.sp`` feeds each drain with an ideal 20 uA source
from the supply. It holds the common source at 0.3 V, where the mixer's tail
node sits, and the body at 0 V. A 1 kH inductor from drain to gate closes a DC
loop that sets the gate so that the side takes exactly 20 uA, which leaves the
drain at the gate voltage. A 1 F capacitor in series with a 0 V source holds
the drain at AC ground, and a 1 V AC source drives the gate through another
1 F capacitor. The current in the 0 V source at 1 MHz is then the side's
transconductance. The deck prints it in uS as ``gm_us`` for side 1 and
``gm2_us`` for side 2. The two sides give the same figure on the schematic.

Hand calculation
~~~~~~~~~~~~~~~~

You can check the bench against the operating point of one finger at tt,
27 C and 3.3 V. Each finger carries a quarter of the side current.

.. list-table:: Operating point of one finger at tt, 27 C, 3.3 V
   :header-rows: 1

   * - Quantity
     - Value
   * - Drain current
     - 5.00 uA
   * - VGS
     - 1.014 V
   * - VTH at VSB of 0.3 V
     - 0.914 V
   * - VGS - VTH
     - 0.100 V
   * - VDS
     - 1.014 V
   * - VDSAT
     - 0.120 V
   * - gm
     - 64.8 uS

The weak-inversion bound needs the slope factor n. A DC sweep of one finger
at the same VSB and VDS gives n = 2.13 from the slope of log ID against VGS,
nearly constant for VGS from 0.45 V to 0.70 V. The slope factor is this large
because the model's 11.6 nm gate oxide gives a small gate capacitance against
the depletion capacitance. UT is 25.9 mV at 27 C.

.. list-table:: Transconductance of one side at 20 uA, tt, 27 C, 3.3 V
   :header-rows: 1

   * - Figure
     - gm (uS)
     - gm/ID (S/A)
   * - Bench, ``gm_us``
     - 259.0
     - 12.95
   * - Four times the finger gm
     - 259.3
     - 12.96
   * - Strong inversion, 2 ID / (VGS - VTH)
     - 399
     - 20.0
   * - Weak-inversion bound, ID / (n UT)
     - 363
     - 18.2

The device is in moderate inversion. Its gm/ID lies below the weak-inversion
bound, and VGS - VTH of 0.1 V is too small for the square law to hold. Both
hand figures are therefore high. The strong-inversion figure is 1.54 times the
bench figure, within a factor of 2. The bench reads 0.1 % below the sum of the
finger gm because the model puts about 13 ohm of series resistance in each
finger's source.

Corners
~~~~~~~

With an ideal current source the supply has no effect on the pair, and the
drain sits at VGS above the 0.3 V source. At a fixed current gm/ID falls as
the temperature rises, so the hot fast corner gives the lowest figure.

.. list-table:: Bench transconductance of side 1 on the schematic
   :header-rows: 1

   * - Process
     - Temperature
     - Supply
     - VGS - VTH
     - ``gm_us``
   * - ss
     - -40 C
     - 3.0 V
     - 0.085 V
     - 319.4
   * - tt
     - 27 C
     - 3.3 V
     - 0.100 V
     - 259.0
   * - ff
     - 125 C
     - 3.6 V
     - 0.121 V
     - 203.4

Every corner clears the 150 uS minimum, the ff corner at 125 C by 36 %.

Runs
~~~~

All figures come from runs of 25 December 2026 between 05:08 and 05:09 UTC,
on the schematic, with the tt, ss and ff sections of the kit's combined
sky130 library. Each corner ran as ``ngspice -b wrap.sp``, where the wrapper
is the bench with the library section, the cell subcircuit and ``.temp``
added, the supply written in place of ``{vdd}``, and a second control block
that runs ``op`` and shows the finger
``m.xdut.xa1.msky130_fd_pr__nfet_g5v0d10v5``. The slope factor comes from
``ngspice -b n.sp``, a DC sweep of one finger at the tt section, 27 C, with
VSB of 0.3 V and VDS of 1.014 V. None of these figures comes from the
extracted layout.
