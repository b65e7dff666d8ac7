# Size grid whose third device is a thin-oxide device that cesprim does not draw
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

[[device]]
device = "nfet_01v8"
w = 5
l = 1
fingers = 4
