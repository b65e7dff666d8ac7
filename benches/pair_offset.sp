RF pair input offset at 20 uA per side

* Each side's servo ties its drain to its gate at DC, so each side carries its
* own source's 20 uA, and the gates settle at the voltages that balance the two
* currents. Their difference is the input-referred offset; it reads low by
* gds/gm, under 1 %, since each side's drain follows its own gate.

* supplies
Vdd vdd 0 {vdd}
Vs s 0 0.3
Vb b 0 0

xdut d1 d2 g1 g2 s b pair_cc2_n_w7p5_l1_f4

* bias each side with its gate servo
I1 vdd d1 20u
Lf1 d1 g1 1k
I2 vdd d2 20u
Lf2 d2 g2 1k

.control
set num_threads=1
op
let vos_mv = 1e3*(v(g1) - v(g2))
echo "vos_mv = $&vos_mv"
.endc

.end
