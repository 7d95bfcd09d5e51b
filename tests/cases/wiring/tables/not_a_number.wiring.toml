# Reader case in the form that wharf.wiring writes, capacitances in fF

cell = "not_a_number"
source = "tests/cases/wiring/good.spice"
sha256 = "130f59bd7bf57da121ba6af6bf6421b59a44b7aa0c590d8933ced75839673d8e"
supplies = ["vdd", "vss", "vsubs"]
between_supplies_ff = 120.0

# Each node to the supplies
[ground_ff]
bias = 0.0
hdr_a = 3.125
in_a = nan
out_a = 3

# Each pair of nodes, names sorted
[coupling_ff]
"hdr_a in_a" = 1.0
"out_a hdr_a" = 0.75
"in_a out_a" = 3.5
