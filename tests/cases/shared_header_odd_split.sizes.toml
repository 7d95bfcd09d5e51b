# Shared header of three fingers a half, loads of two fingers a device in stacks, and a load resistor of three segments

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 12.0
l = 0.35
fingers = 4

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 24.0
l = 0.5
fingers = 8

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2
stack = 2

[load.pmos]
device = "pfet_01v8_lvt"
w = 2.4
l = 0.35
fingers = 2
stack = 3

[load.resistor]
device = "res_xhigh_po"
w = 0.69
l = 9.0
segments = 3

[header.pmos]
device = "pfet_01v8_lvt"
w = 30.0
l = 0.5
fingers = 6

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
header = "shared"
load_resistor = "series"
