* Known IF offset for the offset bench: a DC offset under LO-rate ripple
.subckt gilbert_mixer vdd vss pd ibias rfp rfn lop lon ifp ifn
* the ripple follows the LO square wave, whose mean is the midpoint of its levels
Bif vif vss V = known_vos + 0.02*(v(lop, vss) - 1.33) + 0.005*sin(2*pi*198e6*time)
Bp ifp vss V = 1.5 + 0.5*v(vif, vss)
Bn ifn vss V = 1.5 - 0.5*v(vif, vss)
Rref ibias vss 100k
.ends
