# A mixer sizing of known cells: four fingers of 6.25 um a side, two 8 um fingers a switch, 76 um loads
pair_width = 50.0
pair_length = 1.0
pair_fingers = 8
switch_width = 16.0
switch_length = 0.5
switch_fingers = 2
load_length = 76.0
lo_high = 1.73
lo_low = 0.93
common_mode = 1.4
