Mixer load resistors at 0.1 V, each resistance and their mismatch

* hold the ring at 0 V
Vb b 0 0

xdut r1a r1b r2a r2b b res_w2p85_l36p5_s2_n2

* drive end a of each resistor, and take end b to 0 V through an ammeter
Va1 r1a 0 0.1
Vm1 r1b 0 0
Va2 r2a 0 0.1
Vm2 r2b 0 0

.control
set num_threads=1
op
let r1_kohm = (v(r1a) - v(r1b))/i(vm1)/1e3
let r2_kohm = (v(r2a) - v(r2b))/i(vm2)/1e3
let mismatch_pct = 200*(r1_kohm - r2_kohm)/(r1_kohm + r2_kohm)
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
