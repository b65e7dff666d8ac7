.model benchdiode d
.control
set num_threads=1
* 3 us from power-down, pd falling at 0.5 us, at a fixed IF phase
tran 0.1n 3u 0 0.1n
let vi = v(ifp) - v(ifn)
let vq = v(ifpq) - v(ifnq)
* the post script reads the envelope from both IF pairs
wrdata startup.txt vi vq v(pd)
.endc
