* Loads written in every form the temperature-coefficient check reads
.subckt loads vdd vss a b c d e f
XR1 a vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=37.0000 mult=1 m=1
xr2 b vdd vss SKY130_FD_PR__RES_XHIGH_PO_5P73 l=20 mult=1
XR3 c vdd vss sky130_fd_pr__res_xhigh_po w=2.85
+ l=12.5 mult=2
XRHIGH d vdd vss sky130_fd_pr__res_high_po_1p41 L=37 mult=1
XM1 e f vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
* XR9 f vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=99
.ends
