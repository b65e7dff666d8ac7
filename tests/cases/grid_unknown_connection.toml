# Size grid whose first resistor array names an unknown connection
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

[[resistors]]
w = 1.41
l = 14.86
units = 2
connection = "mixed"
resistors = 2
