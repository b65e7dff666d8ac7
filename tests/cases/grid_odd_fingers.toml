# Size grid whose first pair has an odd count of fingers a side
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

[[pair]]
style = "id"
device = "nfet_g5v0d10v5"
w = 2
l = 0.5
fingers = 3
