# Sizes of the amplifier pair before the resize by wharf size, a header for each half and single-finger loads

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 64.0
l = 0.7
fingers = 8

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 67.2
l = 0.7
fingers = 16

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 0.62
l = 1.14
fingers = 1
stack = 1

[load.pmos]
device = "pfet_01v8_lvt"
w = 1.74
l = 0.9
fingers = 1
stack = 1

[header.pmos]
device = "pfet_01v8_lvt"
w = 40.0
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
l = 62.0
segments = 2

[topology]
header = "each_half"
load_resistor = "none"
