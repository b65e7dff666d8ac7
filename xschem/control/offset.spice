.model benchdiode d
.control
set num_threads=1
* exactly 50 LO periods after 0.5 us
tran 0.05n 1.01u 0.5u 0.05n
let vif = v(ifp) - v(ifn)
meas tran vos avg vif from=0.5u to=1.00505050505u
* meas clips its window to a run cut short, so such a run prints no figure
let reached = time[length(time) - 1]
if reached >= 1.00505050505e-6
  let vos_mv = 1000*vos
  print vos_mv
else
  echo offset: the run ended before the averaging window did
end
.endc
