# Size grid whose second ring is narrower than a tap ring can enclose
[[device]]
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 1

[[device]]
device = "pfet_g5v0d10v5"
w = 5
l = 1
fingers = 4

[[ring]]
kind = "substrate"
width = 10
height = 10

[[ring]]
kind = "nwell"
width = 0.265
height = 10
