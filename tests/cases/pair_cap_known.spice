* Known pair for the capacitance bench
.subckt pair_cc2_n_w6p25_l1_f4 d1 d2 g1 g2 s b
* sink drain current in proportion to each gate, so the servo settles
Gside1 d1 s g1 s 100u
Gside2 d2 s g2 s 100u
Cgate1 g1 0 {known_cg1}
Cgate2 g2 0 {known_cg2}
Cdrain1 d1 0 {known_cd1}
Cdrain2 d2 0 {known_cd2}
.ends
