* Known IF for the conversion bench: a 1 MHz tone with set harmonics and LO feedthrough
.subckt gilbert_mixer vdd vss pd ibias rfp rfn lop lon ifp ifn
* split the known differential IF about a 1.5 V common mode
Bif vif vss V = known_a1*sin(2*pi*1e6*time + 0.3) + known_a2*sin(4*pi*1e6*time + 1.1)
+ + known_a3*sin(6*pi*1e6*time + 0.7) + known_a5*sin(10*pi*1e6*time + 2.0)
+ + 0.05*sin(2*pi*99e6*time) + 0.02*sin(2*pi*199e6*time)
Bp ifp vss V = 1.5 + 0.5*v(vif, vss)
Bn ifn vss V = 1.5 - 0.5*v(vif, vss)
* draw a bias current so the reference has a path
Rref ibias vss 100k
.ends
