RF pair gate and drain capacitance at 20 uA per side

* Four copies of the pair share one operating point. In each, a source in
* series with one pin drives it with 1 V AC and 1 F holds every other pin at AC
* ground, so that source's current is the pin's admittance. A drive behind 1 F
* instead makes that current a difference of two nearly equal node voltages,
* which read up to 0.2 fF off at 10 MHz.
* The servo inductors join nodes at AC ground, outside the measured path; one
* across the drive would add -0.00025 fF at 10 MHz. A gate resistance of a few
* hundred ohm lowers a reading by about 2e-6 of itself there.

* supplies
Vdd vdd 0 {vdd}
Vs s 0 0.3
Vb b 0 0

* drive g1
xgate1 gate1_d1 gate1_d2 gate1_g1 gate1_g2 s b pair_cc2_n_w7p5_l1_f4
Igate1_1 vdd gate1_d1 20u
Igate1_2 vdd gate1_d2 20u
Lgate1_1 gate1_d1 gate1_hold 1k
Lgate1_2 gate1_d2 gate1_g2 1k
Cgate1_d1 gate1_d1 0 1
Cgate1_d2 gate1_d2 0 1
Cgate1_hold gate1_hold 0 1
Vgate1 gate1_g1 gate1_hold dc 0 ac 1
Cgate1_g2 gate1_g2 0 1

* drive g2
xgate2 gate2_d1 gate2_d2 gate2_g1 gate2_g2 s b pair_cc2_n_w7p5_l1_f4
Igate2_1 vdd gate2_d1 20u
Igate2_2 vdd gate2_d2 20u
Lgate2_1 gate2_d1 gate2_g1 1k
Lgate2_2 gate2_d2 gate2_hold 1k
Cgate2_d1 gate2_d1 0 1
Cgate2_d2 gate2_d2 0 1
Cgate2_g1 gate2_g1 0 1
Cgate2_hold gate2_hold 0 1
Vgate2 gate2_g2 gate2_hold dc 0 ac 1

* drive d1
xdrain1 drain1_d1 drain1_d2 drain1_g1 drain1_g2 s b pair_cc2_n_w7p5_l1_f4
Idrain1_1 vdd drain1_d1 20u
Idrain1_2 vdd drain1_d2 20u
Ldrain1_1 drain1_hold drain1_g1 1k
Ldrain1_2 drain1_d2 drain1_g2 1k
Cdrain1_hold drain1_hold 0 1
Vdrain1 drain1_d1 drain1_hold dc 0 ac 1
Cdrain1_d2 drain1_d2 0 1
Cdrain1_g1 drain1_g1 0 1
Cdrain1_g2 drain1_g2 0 1

* drive d2
xdrain2 drain2_d1 drain2_d2 drain2_g1 drain2_g2 s b pair_cc2_n_w7p5_l1_f4
Idrain2_1 vdd drain2_d1 20u
Idrain2_2 vdd drain2_d2 20u
Ldrain2_1 drain2_d1 drain2_g1 1k
Ldrain2_2 drain2_hold drain2_g2 1k
Cdrain2_d1 drain2_d1 0 1
Cdrain2_hold drain2_hold 0 1
Vdrain2 drain2_d2 drain2_hold dc 0 ac 1
Cdrain2_g1 drain2_g1 0 1
Cdrain2_g2 drain2_g2 0 1

.control
set num_threads=1
op
ac lin 1 10meg 10meg
* read the current into each pin, the negative of its source's branch current
let cg1_ff = 1e15*imag(-i(vgate1))/(2*pi*frequency)
let cg2_ff = 1e15*imag(-i(vgate2))/(2*pi*frequency)
let cd1_ff = 1e15*imag(-i(vdrain1))/(2*pi*frequency)
let cd2_ff = 1e15*imag(-i(vdrain2))/(2*pi*frequency)
let gate_imbalance_pct = 100*abs(cg1_ff - cg2_ff)/((cg1_ff + cg2_ff)/2)
let drain_imbalance_pct = 100*abs(cd1_ff - cd2_ff)/((cd1_ff + cd2_ff)/2)
echo "cg1_ff = $&cg1_ff"
echo "cg2_ff = $&cg2_ff"
echo "cd1_ff = $&cd1_ff"
echo "cd2_ff = $&cd2_ff"
echo "gate_imbalance_pct = $&gate_imbalance_pct"
echo "drain_imbalance_pct = $&drain_imbalance_pct"
.endc

.end
