.model benchdiode d
.control
set num_threads=1
* enabled: supply and the reference sunk at ibias
op
let idd_ua = -1e6*i(vdd)
let iref_ua = 1e6*i(viref)
print idd_ua
print iref_ua
* powered down: pd at the supply
let supply = v(vdd)
alter vpd dc = $&supply
op
let ioff_na = -1e9*i(vdd)
print ioff_na
.endc
