# Three corners, the middle one at a supply past the device tables

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_2v5"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_m40_1v1"
process = "ss"
vdd = 1.1
temp = -40
