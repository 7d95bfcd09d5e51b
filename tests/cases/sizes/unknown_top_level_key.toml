# Supply voltage above the first table, which no cell asks for

supply = 1.2

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 12.0
l = 0.35
fingers = 4

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 24.0
l = 0.35
fingers = 8

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 1
stack = 1

[load.pmos]
device = "pfet_01v8_lvt"
w = 0.84
l = 0.35
fingers = 1
stack = 1

[header.pmos]
device = "pfet_01v8_lvt"
w = 20.0
l = 1.0
fingers = 4

[bias.pmos]
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.35
l = 50.0
segments = 2

[topology]
header = "each_half"
load_resistor = "none"
