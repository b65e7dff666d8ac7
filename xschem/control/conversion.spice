.model benchdiode d
.control
set num_threads=1
* one IF period after the 0.3 us start, on a 0.05 ns grid
tran 0.05n 1.3u 0.3u 0.05n
let vif = v(ifp) - v(ifn)
linearize vif
* Fourier coefficients of harmonics 1 to 9 over that period, the last sample left out
let npoints = length(vif) - 1
let phase = 2*pi*1e6*(time - time[0])
let k = 1
let harmonics = 0
let fundamental = 0
while k < 10
  let cosine = vif*cos(k*phase)
  let sine = vif*sin(k*phase)
  let a = 2*mean(cosine[0,npoints-1])
  let b = 2*mean(sine[0,npoints-1])
  let amplitude = sqrt(a*a + b*b)
  if k = 1
    let fundamental = amplitude
  else
    let harmonics = harmonics + amplitude*amplitude
  end
  let k = k + 1
end
let gain_db = 20*log10(fundamental/0.1)
let thd_pct = 100*sqrt(harmonics)/fundamental
print gain_db
print thd_pct
.endc
