* A stand-in for the noise bench with no noise source at all
.subckt gilbert_mixer vdd vss pd ibias rfp rfn lop lon ifp ifn
Eif ifp ifn rfp rfn 2
Eref ifn vss vdd vss 0.5
Rref ibias vss 100k noisy=0
.ends
