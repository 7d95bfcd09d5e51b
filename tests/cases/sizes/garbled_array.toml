# Second corner temperature given with a unit, in an array of tables

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.1
temp = -40 C
