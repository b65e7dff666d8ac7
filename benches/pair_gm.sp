RF pair transconductance at 20 uA per side

* supplies
Vdd vdd 0 {vdd}
Vs s 0 0.3
Vb b 0 0

xdut d1 d2 g1 g2 s b pair_cc2_n_w7p5_l1_f4

* side 1 bias, gate servo and AC path
I1 vdd d1 20u
Lf1 d1 g1 1k
Cd1 d1 n1 1
Vi1 n1 0 0
Cg1 g1 a1 1
Va1 a1 0 dc 0 ac 1

* side 2 bias, gate servo and AC path
I2 vdd d2 20u
Lf2 d2 g2 1k
Cd2 d2 n2 1
Vi2 n2 0 0
Cg2 g2 a2 1
Va2 a2 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let gm_us = 1e6*mag(i(vi1))
let gm2_us = 1e6*mag(i(vi2))
echo "gm_us = $&gm_us"
echo "gm2_us = $&gm2_us"
.endc

.end
