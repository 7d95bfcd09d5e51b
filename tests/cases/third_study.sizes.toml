# Sizes of the plan's third study: a header for each half, a series load resistor and stacked short loads

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 32.0
l = 0.35
fingers = 8

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 33.6
l = 0.35
fingers = 16

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 1
stack = 10

[load.pmos]
device = "pfet_01v8_lvt"
w = 3.4
l = 0.35
fingers = 1
stack = 3

[load.resistor]
device = "res_xhigh_po"
w = 1.41
l = 6.0
segments = 1

[header.pmos]
device = "pfet_01v8_lvt"
w = 16.0
l = 0.5
fingers = 4

[bias.pmos]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.35
l = 62.0
segments = 2

[topology]
header = "each_half"
load_resistor = "series"
