* Known quad for the capacitance bench
.subckt quad_n_w8_l0p5_f2 lop lon sp sn ifp ifn b
* carry each source's current from the drains in proportion to the gates, so the sources settle
G3 ifp sp lop sp 50u
G4 ifn sp lon sp 50u
G5 ifp sn lon sn 50u
G6 ifn sn lop sn 50u
Clop lop 0 {known_clop}
Clon lon 0 {known_clon}
.ends
