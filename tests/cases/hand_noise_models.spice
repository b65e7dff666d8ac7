* Made-up cards of the thick-oxide NMOS for the hand noise tests, two sizes
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} nf = {nf}

.model nhv_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
+ fnoimod = 1 tnoimod = 1 diomod = 1
+ epsrox = 3.9 toxe = 1.16E-8
+ wint = {2.1346E-8+sw_activecd} lint = {7.6507E-8-sw_polycd}
+ noia = 2.6E41 noib = 0
+ noic = 0 em = 4.1E7 af = 1
+ ef = 0.89 kf = 0 lintnoi = 0
+ rnoia = 0.794 rnoib = 0.38
.model nhv_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 1.5E-5
+ wmax = 2E-5 version = 4.5
+ fnoimod = 1 tnoimod = 1 diomod = 1
+ epsrox = 3.9 toxe = 1.16E-8
+ noia = 1.3E41 noib = 0
+ noic = 0 em = 4.1E7 af = 1
+ ef = 0.89 kf = 0
+ rnoia = 0.794 rnoib = 0.38
.ends sky130_fd_pr__nfet_g5v0d10v5
