* Known input-referred noise for the noise bench: a noiseless gain with one resistor's noise at the output
.subckt gilbert_mixer vdd vss pd ibias rfp rfn lop lon ifp ifn
* amplify the RF difference by known_gain with no noise of its own
Eif ifp mid rfp rfn {known_gain}
* add the known resistor's thermal noise in series with the output
Rnoise mid ifn {known_resistance}
Rtie ifn vss 1meg
Rref ibias vss 100k
.ends
