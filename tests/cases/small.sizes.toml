# Small comparator sizes for layout tests

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 2.0
l = 0.4
fingers = 2

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 3

[load]
source = "header"

[load.nmos]
device = "nfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 1
stack = 1

[load.pmos]
device = "pfet_01v8_lvt"
w = 0.84
l = 0.5
fingers = 2
stack = 1

[header.pmos]
device = "pfet_01v8_lvt"
w = 4.0
l = 0.5
fingers = 2

[bias.pmos]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.69
l = 12.0
segments = 3

[topology]
header = "each_half"
load_resistor = "none"
