.model benchdiode d
.control
set num_threads=1
op
let lo_high_v = v(lop)
let lo_low_v = v(lon)
print lo_high_v
print lo_low_v
noise v(ifp,ifn) vin dec 1 1meg 1meg
* a negative or nan density is a failed run, so no figure is printed for it
let density = inoise_spectrum
if density > 0
  let vn_nv = 1e9*density
  print vn_nv
else
  echo noise: input-referred density is not positive
end
.endc
