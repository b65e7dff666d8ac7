Switching quad LO gate capacitance at the crossing, 20 uA a source

* Two copies of the quad share one operating point. Both LO gates stand at
* 1.33 V, the middle of the mixer's LO swing (0.93 V to 1.73 V), so each switch carries half of
* its source's 20 uA; the drains stand 1.1 V under vdd, the loads' drop at
* 20 uA, and the sources settle where their current sinks ask.
* In each copy a source in series with one gate drives it with 1 V AC, and
* every other pin is at AC ground: the gates and drains on DC sources, the
* sources on 1 F. That source's current is the gate's admittance.

* supplies
Vdd vdd 0 {vdd}
Vload vdd drain 1.1
Vlo lo 0 1.33
Vb b 0 0

* drive lop
xlop lop_gate lo lop_sp lop_sn drain drain b quad_n_w8_l0p5_f2
Vlop lop_gate lo dc 0 ac 1
Ilop_sp lop_sp 0 20u
Ilop_sn lop_sn 0 20u
Clop_sp lop_sp 0 1
Clop_sn lop_sn 0 1

* drive lon
xlon lo lon_gate lon_sp lon_sn drain drain b quad_n_w8_l0p5_f2
Vlon lon_gate lo dc 0 ac 1
Ilon_sp lon_sp 0 20u
Ilon_sn lon_sn 0 20u
Clon_sp lon_sp 0 1
Clon_sn lon_sn 0 1

.control
set num_threads=1
op
ac lin 1 10meg 10meg
* read the current into each gate, the negative of its source's branch current
let clop_ff = 1e15*imag(-i(vlop))/(2*pi*frequency)
let clon_ff = 1e15*imag(-i(vlon))/(2*pi*frequency)
let gate_imbalance_pct = 100*abs(clop_ff - clon_ff)/((clop_ff + clon_ff)/2)
echo "clop_ff = $&clop_ff"
echo "clon_ff = $&clon_ff"
echo "gate_imbalance_pct = $&gate_imbalance_pct"
.endc

.end
