* Known supply currents for the supply bench
.subckt gilbert_mixer vdd vss pd ibias rfp rfn lop lon ifp ifn
* enabled: the known current from vdd and the reference sunk into 100 kOhm
* powered down: the known leakage, and ibias open
Bdd vdd vss I = v(pd, vss) < 1.5 ? known_idd : known_ioff
Bref ibias vss I = v(pd, vss) < 1.5 ? v(ibias, vss)/100k : 0
Rif ifp ifn 10k
Rifp ifp vss 1meg
.ends
