# Size grid whose second pair names an unknown style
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
style = "cc2"
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 2

[[pair]]
style = "abab"
device = "nfet_g5v0d10v5"
w = 5
l = 1
fingers = 4
